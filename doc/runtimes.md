# Run times

CI has 120 minutes and may run on two cores, so the whole `signoff run` of both configurations
must stay under 200 CPU-minutes (aim 150). Every simulation is one ngspice or Icarus process on
one thread; signoff runs as many side by side as the machine has cores.

## On paper

Simulated time of every run, with the cost per simulated microsecond measured on the extracted
core. The whole converter with its logic in d_cosim costs about 2.9 CPU-minutes a microsecond
with KLU (a staircase run, 10.4 us, takes 30 ... 34 CPU-minutes), lapra_core alone about 3.4 on
the tuning bench's fine steps and 2.7 on the model's table run.

| bench | runs | simulated, each | CPU-minutes, each | CPU-minutes, all |
|---|---|---|---|---|
| staircase | tt, ss_cold, ss_hot, ff_hot, three mismatch samples at tt | 10.4 us whole converter, then the model's table run (1.0 us of lapra_core) and two Icarus runs | 33 ... 37 | 245 |
| startup | four corners x vin 0.9 and 1.5 V, both en phases and a sleep in one run, bypass | 4.1 us whole converter | 7 | 56 |
| overrange | four corners, bypass | 3.8 us whole converter (2.2 us before the out-of-range levels) | 7.6 | 30 |
| tuning | four corners | 2.5 us lapra_core | 8.5 | 34 |
| model | four corners | 1.0 us lapra_core, a .noise run, about 825 us of the model in Icarus | 4 ... 5 | 18 |
| settle | four corners | 1.1 us lapra_core | 3 | 12 |
| taps | four corners, five mismatch samples at tt | 0.4 us lapra_core | 1.5 | 14 |
| powerdown | four corners | 2.5 us, mostly powered down | 0.7 | 3 |
| bias | four corners x two vin | operating point and two AC sweeps | under 0.1 | 1 |
| logic | one | three copies of the logic, 307 us each, Icarus | 3.1 | 3 |
| flow | one | the stock flow, OpenSTA at three corners, the routed netlist's sweep | 4.1 | 4 |
| fault buffer_sink_reference_on_vdda | powerdown at ff_hot | 2.5 us | 0.7 | 1 |
| fault offset_reference_resistor_tenfold | model at tt | as the model bench | 5 | 5 |
| fault frame_offset_off_by_one | logic | as the logic bench | 3 | 3 |
| signoff/vco.toml | vco bench at three corners, DRC, LVS, extraction, its fault | 0.8 us of lapra_vco | 2 | 8 |
| total | | | | about 437 |

The paper total is more than twice the ceiling. The staircase alone, seven runs of the whole
converter, takes 245 CPU-minutes, and the rows that need it (convert, inl at four corners,
inl_mismatch in three samples, idd_converting, model_agreement) fix its count of runs.

## Levers

- KLU in every transient deck (not in the .noise run): 11 % off a whole-converter run with the
  same time points and the same D (review of the first cut). Taken.
- Device bypass: a staircase at tt went from 1135 to 702 CPU-seconds, but one code moved by one
  and the frequency error became uneven in vin (0.28 LSB after trim against 0.13 without).
  Taken in start-up and over-range only, which judge d_raw within two tap steps.
- Both en phases of the start-up in one run, with a sleep between them that also tests a
  re-wake. Taken.
- Faults on short benches: powerdown at one corner, the model at tt, the logic bench. Taken.
- Four calibration windows at each end instead of eight: 0.8 us off each staircase run, but the
  design review's finding F9 needs eight. Not taken.
- A larger maximum time step: dearer, not cheaper, because the edges set the step; and at 25 ps
  the trapezoidal rule already lengthens the ring period by about 0.13 % (benches/converter.py).

d_cosim adds about 19 % to a whole-converter run (review of the first cut), not the doubling
that an earlier version of these notes gave from a profile with a scratch converter.

The ceiling is therefore missed, and signoff/pending lists it. What would close it is a cheaper
whole converter: with lapra_vco extracted the simulated netlist has 301 devices against about
230 on the schematic, and a staircase run at tt costs about 60 % more than on the schematic
(31 CPU-minutes against 19, review of the first cut).

## Measured

CI run of commit ace0bc5 (`.ci/run` on a clean clone with the shared documents beside it and an
empty HOME, 2026-12-23, 8 cores): 84.8 minutes of wall clock and 564 CPU-minutes for the whole
`.ci/run` (user and system time of all its processes, `/usr/bin/time -v`), exit 0. The sign-off
of lapra.toml took 4382 s for its benches and 347 s for its three faults.

Each bench's CPU minutes below come from the CPU time of its processes, sampled every 10 s
during the same run (`/proc`, each process by its run folder), so runs shorter than a sample
are under-counted; they add up to 548 of the 564. The flow ran outside the project's folder,
where the sampler did not look: its run folder spans 5.5 minutes of wall clock.

| bench | runs | CPU-minutes, all | CPU-minutes, each |
|---|---|---|---|
| staircase (with the model's table and runs) | 7 | 293.0 | 41.9 |
| startup | 8 | 85.8 | 10.7 |
| tuning | 4 | 40.6 | 10.2 |
| overrange | 4 | 36.9 | 9.2 |
| model | 4 | 23.7 | 5.9 |
| taps | 9 | 22.2 | 2.5 |
| settle | 4 | 16.1 | 4.0 |
| vco (signoff/vco.toml) | 3 | 6.6 | 2.2 |
| fault offset_reference_resistor_tenfold (model at tt) | 1 | 5.5 | 5.5 |
| powerdown | 4 | 4.2 | 1.1 |
| unit tests (the Icarus test's simulations) | | 3.0 | |
| logic | 1 | 2.9 | 2.9 |
| bias | 8 | 2.7 | 0.3 |
| fault frame_offset_off_by_one (logic bench) | 1 | 2.6 | 2.6 |
| fault buffer_sink_reference_on_vdda (powerdown at ff_hot) | 1 | 0.8 | 0.8 |
| flow | 1 | not sampled | |

The whole run takes 564 CPU-minutes against the ceiling of 200: on two cores it would take
about 4.7 hours, more than twice CI's 120 minutes. The CI run of commit b7876d0 (2026-12-22)
ran the same circuits, benches and decks (only documents changed since) in 430 CPU-minutes and
65.8 minutes, and the run of commit 0997bd3 earlier on 2026-12-23 in 705 user-minutes and 105.5
minutes. Every bench took about 30 % more CPU time in this run than in that of b7876d0. The
decks did not change, so the spread comes from the machine; its load and clock were not
recorded. The earlier run of commit 11d4962 (before the model, the trim, the logic bench and the
flow) took 371 CPU-minutes.
