# Run times

From the CI run of commit 1c66045 (`.ci/run` on a clean clone with an empty HOME, 2026-12-21,
8 cores; signoff runs the benches side by side). Wall-clock minutes of each run folder, from its
deck's creation to its last log line; runs shared the machine, so a run alone is faster.

| bench | runs | minutes each | what one run simulates |
|---|---|---|---|
| staircase | tt, ss_cold, ss_hot, ff_hot, three mismatch samples at tt | 22.6 ... 31.4 | 10.4 us: whole converter with d_cosim |
| startup | four corners x vin 0.9 and 1.5 V, two en phases side by side | 3.2 ... 6.5 | 2 x about 1.9 us with d_cosim |
| overrange | four corners | 2.7 ... 4.3 | 2.2 us with d_cosim |
| tuning | four corners | 4.6 ... 5.8 | 1.86 us, lapra_core |
| taps | five mismatch samples at tt | 1.2 ... 1.8 | 0.4 us, lapra_core |
| powerdown | ff_hot | 0.7 | 2.5 us, mostly powered down |
| bias | four corners x two vin | under 0.1 | operating point and two AC sweeps |

Whole `.ci/run`: 35.5 min (223 CPU minutes); the unit tests take about 11 s of it, the sign-off
2118 s.

Against the aims: a staircase run was to take at most 12 minutes on one thread, CI at most 30
minutes. Both are missed and listed in signoff/pending. What costs: about 230 BSIM4 devices
(half of them in the ten converters and the logic's input cells), 40 ... 80 accepted time points
a nanosecond at four Newton iterations each, and d_cosim, whose adc_bridge events on the ten
taps doubled the cost of a whole-converter run against the same deck without it (a 300 ns
profile at tt: 60 s against 39 s, 14 505 time points against 12 029). Larger time steps did not
help: the time step is set by the edges, not the maximum step.
