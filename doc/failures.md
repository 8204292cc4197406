# Design failures met on the way

Each with its cause and its fix. Figures name the run that showed them.

## Bias amplifier loop gain below 1 at vin = 0.9 V
- Seen: bias bench at tt, vin = 0.9 V (signoff sim, first cut): |T| at 1 kHz was 0.52, so no
  phase margin could be read; vbn sat at 0.96 V with vctrl at 0.26 V.
- Cause: a five-transistor stage with a PMOS pair puts the output drain of the pair at vbn. With
  its gate at vctrl = 0.26 V and |Vt| near 0.45 V, that device is in triode once vbn rises above
  about 0.7 V, which the tails need at the fast end.
- Fix: a symmetric OTA. The pair's drains sit on NMOS diodes (about 0.5 V) and mirrors carry both
  currents to the output, which can then sit at any vbn. Loop gain at 1 kHz became 43 (vin 0.9 V)
  and 398 (1.5 V); phase margin 90 and 75 degrees (bias bench, tt, signoff sim, schematic).

## Logic: the plan's count formula
- Seen: Icarus test of the logic, case n_formula, with N = 10 r + s: 70 of 147 reads off.
- Cause: R steps when J enters state 5, so in states 5 ... 9 it has already counted the half
  cycle that s counts again.
- Fix: N = 10 r + ((s + 5) mod 10).

## Logic: reset never acts in simulation without an en edge
- Seen: Icarus test, reset case, with en held at 0 from time zero: outputs stayed X.
- Cause: asynchronous resets act on an edge of en in the simulator; a signal that starts at 0
  makes none.
- Fix (in the test and the benches, not the logic): en makes an X-to-0 edge at the start; in
  silicon the reset is a level.

## Converter powered down draws 5.7 uA
- Seen: powerdown bench at ff_hot with a first scratch converter (a five-transistor mirror and an
  inverter): 5.68 uA against 5 uA; an operating point with the blocks on separate supplies put
  5.58 uA in the ten converters and 0.38 uA in the rest.
- Cause: with vbn at 0 and both inputs at vdda the converter's output node floats, and its
  inverter conducts.
- Fix: lapra_d2s holds its inner node x low when vbn is 0 (a weak inverter of vbn drives a hold
  device), so its output sits at vdda; its converter study put the ten converters at 2.3 uA at
  ff_hot, mostly leakage of the LVT input copies, and the powerdown bench at ff_hot read 2.82 uA
  for the whole of VDDA (signoff sim, schematic).

## Tap order scrambled under mismatch with the scratch converter
- Seen: taps bench, tt mismatch samples: taps out of order in the first period (t2 within 15 ps
  of t1, t6 after t8).
- Cause: minimum-size devices in the scratch converter; its offset against the ring's slow edges
  moved taps by up to 0.3 ns.
- Fix, in part: lapra_d2s (see below). Its converter study still found a tap-interval spread of
  about 50 % of a step at tt under mismatch (stretch row tap_spread, 10 %): open.

## Follower gain falling at the fast end (tuning bow)
- Seen: tuning bench at tt, first cut: bow_pct 5.9 %, the curve flattening towards vin = 0.9 V
  (28 MHz per 50 mV there against 36 at 1.5 V); a DC sweep of lapra_buffer alone (scratch deck, schematic, tt) gave a follower
  gain of 0.81 at vin = 0.9 V against 0.88 at 1.5 V.
- Cause: the sink's unit devices (W/L = 1/2) needed about 0.3 V of Vds; below vctrl = 0.35 V they
  left saturation, the sink current fell and vctrl compressed at the fast end.
- Fix: W = 4 um units (Vdsat about 0.1 V): gain 0.85 ... 0.88 over the range.

## Tuning curve bent down at the fast end (bow)
- Seen: tuning bench at tt with the loads at W/L = 0.8/0.6: bow_pct 5.9 (5.5 after the sink fix),
  frequency rising 26 MHz per 50 mV at vin = 0.9 V against 36 at 1.5 V; staircase at tt:
  inl_lsb = 15 (signoff sim, schematic, first cut with a scratch converter).
- Cause, as far as run: not the bias loop (an ideal amplifier in its place gave the same curve
  within 2 MHz) nor vctrl (linear within 2 % after the sink fix); the loads' velocity saturation
  at Vsg near 1.5 V bends f(vctrl) at low vctrl (longer loads reduced the bow). The converters'
  nonlinear input capacitance is suspected too; no run has shown it yet.
- Fix, in part: loads at W/L = 1.4/1 (bow 2.9 % in a seven-point scratch run, schematic, tt, with the scratch
  converter); with lapra_d2s in place, bow 1.24 % and inl_lsb 4 at tt, 13 at ff_hot (CI run of
  commit 1c66045, schematic); with the ring's return-wire load evened out, bow 1.61 % and
  inl_lsb 5 at tt, 13 at ff_hot (CI run of commit c925b23, schematic). The later attempts are
  under "The bow over corners" below.

## Converter topologies that did not serve (converter study, scratch decks, not project benches)
- An NMOS symmetric OTA at 30 uA was too slow: x swung only 0.31 ... 1.36 V at the fastest tt
  ring, because its diode nodes slewed at a few uA; it needed 41 ... 73 uA.
- A PMOS-input cross-coupled level shifter failed on contention and rise/fall imbalance.
- A PMOS keeper holding x high while off leaked through M1, M2 and N3 (all on with both inputs at
  vdda); fixed by holding x low instead.
- The PMOS-copy stage without the NMOS crossing pair had a rising-edge mismatch sigma of 39 ps at
  tt (about 9 ps with it).
- Still open in lapra_d2s: rising edges lead falling ones by 0.4 ... 1.1 tap steps at ss_cold and
  sf for vctrl >= 0.71 V, where the PMOS copies are nearly off at the crossing.

## Taps 4 and 9 late by a fifth of a step
- Seen: taps bench without mismatch (signoff sim, schematic): intervals of about 237 ps at tt
  except t3 to t4 and t8 to t9 at 287 ps, spread_pct 16.9 % (27.9 % at ss_cold).
- Cause: lapra_ring carried a 3 fF estimate for the loop's return wire on op4 and on4 alone,
  which slowed stage 4.
- Fix: the ring is to be placed folded, every stage's output wire alike; the extra estimate is
  gone and lapra_delay's per-output estimate stands for all ten.

## Tails out of saturation at the fast end
- Seen: settled scratch runs of lapra_core (constant vin, 320 ns from the operating point, the
  last 120 ns counted; not project benches), schematic of commit e64d31d: at vin = 0.9 V the
  replica's tail sat 75 ... 240 mV inside triode even with its width tripled (tt, ff_hot), and the
  ring's tails dipped further while switching.
- Cause: a cell's output falls to vctrl, and the pair and the tail must fit below it. vctrl was
  0.21 ... 0.28 V at vin = 0.9 V over the corners, while the 8/1 tails needed 0.3 ... 0.5 V of
  Vdsat at the fast end's current.
- Fix: tails (ring and replica) 80/0.5, pair 2.7/0.3, and the buffer's window lifted so that vctrl
  stays at or above 0.3 V at vin = 0.9 V. The replica's margin became 107 ... 142 mV at vin = 0.9 V
  (same scratch runs, every corner). The converters' tails (8/0.5) and the amplifier's vbn mirror
  (10/0.5) kept their ratios. The bias loop's gain rose with the tails' gm: UGF 8 ... 35 MHz
  against 1.4 ... 3.7 MHz before (bias bench, signoff sim, schematic).

## Converter outputs stuck high at the slow end with wide tails
- Seen: with the tails widened, t0 stayed at vdda for vctrl at and above 0.9 V (tt, ss_hot) while
  the ring kept oscillating (scratch ring sweeps with vctrl forced, schematic).
- Cause: vbn fell to 0.59 V, and lapra_d2s's power-down detector (XE2, 0.42/1, against the long
  PMOS XE1) read it as off, so XKN held x low.
- Fix: XE2 at 2/0.5, which holds e low down to vbn = 0.55 V.

## The bow over corners
The settled bow of f(vin), against the line through the code-8 and code-248 levels, in % of
full scale, minus where the curve lies on the fast side at mid-range. All figures are from
settled scratch runs of lapra_core (schematic, the logic's input cells as loads), not project
benches.

| run | tt | ss_cold | ss_hot | ff_hot | range at ss_hot, MHz |
|---|---|---|---|---|---|
| first cut (commit e64d31d) | -1.88 | -3.55 | -4.39 | +5.36 | 204 |
| attempt 1: tails in saturation, loads 1.4/0.7, windowed buffer (alpha 0.74) | -0.59 | +3.31 | +1.34 | -0.71 | 253 |
| attempt 2: alpha 0.6, loads 1.9/0.7, tails 64/0.5 | -0.59 | +2.18 | +0.66 | -0.89 | 239 |
| attempt 3: alpha 0.74, loads 1.9/0.7, pair 2.7/0.3, tails 80/0.5, 6 fF of wire on each ring output | +0.46 | +3.74 | +1.68 | -0.60 | 244 |
| attempt 3 on the drawn core (tuning bench, signoff sim, extracted) | +0.69 | +4.00 | +1.63 | -0.27 | 265 |
| the same with the offset reference at 130 kOhm (the design as built) | +0.39 | +3.49 | +1.32 | -0.38 | 268 |

- Attempt 1 found the ring's own curve S-shaped: its slope peaks where the loads' overdrive is
  0.6 ... 0.9 V and falls toward threshold (convex) and toward velocity saturation and the tails'
  headroom (concave). The first cut's plain follower swept vctrl over 0.52 V, and its window slid
  one for one with VDDA and with the loads' threshold, so each corner sat on another part of the
  S. The buffer now narrows the swing (an attenuator, alpha = 0.74) and lifts it by a current that
  follows vdda - |Vgs| of an LVT PMOS diode: the window slides 0.82 V per volt of VDDA instead of
  1, and follows the loads' threshold. tt at VDDA 1.62 V read +1.96 % (against -0.59 % at 1.8 V).
- Attempt 2 narrowed the swing further, which lowers an S-shaped bow with its square; the range
  was bought back with wider loads. With the 6 fF of wire per ring output that the first drawn
  core showed was realistic (11 ... 13 fF on that floorplan), its range at ss_hot fell to 199 MHz.
- Attempt 3 is the design as built: the alpha of attempt 1, the wider loads of attempt 2 and the
  expected wire; on the drawn core its window was moved toward more overdrive (a smaller offset
  current), which straightened every corner but ff_hot. ss_cold stays the outlier: at 1.62 V and -40 C the loads' |Vt| (0.64 V) leaves
  an overdrive window of only 0.30 ... 0.67 V, on the convex part near threshold. Moving it up
  needs vctrl below 0.3 V at vin = 0.9 V (the tails' headroom) and a faster ring (the logic's
  shadow paths at ss_n40C_1v60); narrowing only ss_cold's swing would need a span that follows
  temperature, which no pair of the kit's resistors gives (res_high_po and the diffusion
  resistors differ by 0.9e-3/K).

## Logic: one shadow on a later tap does not close at the slow corners
- Seen: Icarus test of the logic with each corner's Liberty clock-to-Q at its fastest ring: SJ on
  t0 falling missed the fastest ss_cold case (reads off by 10 steps, and by 1600 steps where R was
  read mid-ripple); SJ on t8 or t7 under a t0 select missed every fastest case or the ss cases.
- Cause: the shadow is read from the next t0 rise, so a later tap gives J more time at SJ's
  expense; at ss_n40C_1v60 (dfrtp_1 909 ps) no single tap leaves both enough.
- Fix: each word is read only while it is still, selected by the sampled taps; R is read five
  periods (now eight) after it stepped.

## Logic: the Johnson counter's loop is too slow for the slow Liberty
- Seen: a path budget over the kit's Liberty tables (rtl/README.md, Timing), at the resized
  ring's fastest figures with setup and a 5 % derate: J's loop through its correcting maj3_1
  gate (939 ps at ss_n40C_1v60) missed by 926 ps at ss_cold and 521 ps at ss_hot; copies at 0.7
  of a period missed at ss_cold by 46 ps. The Icarus test with setup modelled missed
  fastest_ss_cold and fastest_ss_hot on that revision.
- Cause: at ss_n40C_1v60 a flop to the next flop, with setup and derate, takes 1.25 ns of the
  1.29 ns that the count loop has at the fastest ring; no correcting gate fits.
- Fix: a two-bit Johnson counter K is the only loop at the ring's rate (flop, inverter, flop,
  with a reset-less first flop); a divide-by-5 Q behind it corrects itself on its own clock, and
  four shadows at 0.8 of a period each carry K to the bank. Worst slack +18 ps (ss_cold, K shift).

## Taps' falling edges late after the loads grew
- Seen: start-up bench at ss_cold, vin = 1.5 V (signoff sim, schematic): valid rose on a D 2.75
  steps from the settled mean, with settled D reading 376 ... 380. The taps at the same point
  (scratch copy of the taps bench at vin = 1.5 V) had every falling edge 1.84 tap steps late and
  every rising edge in place.
- Cause: the converter's pull-up copy PA kept its old size (0.63/0.5) when the ring's loads grew
  to 1.9/0.7, so it carried half a load's current against the crossing pair's tail; x rose slowly
  and the inverter's falling output lagged. The phase decode reads levels, so a late fall reads
  up to two steps low.
- Fix, first: PA 0.86/0.35 and PB 0.57/0.35 (a load's current again, the same gate area) and the
  converter's tail 5/0.5 (a sixteenth of the ring's tail). Falling edges then sat within
  +0.24 (ss_cold, 1.5 V), -0.17 (tt, 0.9 V), +0.09 (ss_hot, 1.5 V) and -0.30 (ff_hot, 0.9 V) steps of
  their place (scratch taps runs, schematic), and the start-up bench passed at ss_cold, 1.5 V.
  Those short copies leaked too much powered down (below); the copies are now 1.22/0.5 and
  0.82/0.5, the same W/L at L = 0.5: +0.63 (ss_cold, 1.5 V), -0.16 (ff_hot, 0.9 V) and -0.09 (tt,
  0.9 V) steps on the schematic.

## Converters leaking 18 uA powered down
- Seen: crossings run (fast and hot at 1.62 V: 15.6 uA) and then the powerdown bench at ff_hot
  (signoff sim, extracted and schematic): 18.5 uA against the row's 5 uA; each converter's XKN
  carried 1.8 uA.
- Cause: the pull-up copies at L = 0.35 (0.86/0.35, 0.57/0.35), LVT, with vdda across them and
  their gates at vdda: at 125 C and ff their leakage reached 0.9 uA (PA) and 0.6 uA (PB), and it
  flows through M1, M2 and XKN to vssa.
- Fix: the same W/L at L = 0.5 (1.22/0.5, 0.82/0.5): 4.6 uA for the whole of VDDA at ff_hot
  (schematic); L = 0.45 gave 6.3 uA.


## First drawn core at half the schematic's frequency
- Seen: the first layout of lapra_vco (a column floorplan with the converters above and below
  and a met4 bus of ring hops): extracted, the ring in the vco bench ran at 0.48 ... 0.60 of the
  schematic's frequency (tt 261 against 478 MHz); each ring node carried 10.9 ... 13.0 fF of wire
  against the 2 fF that the schematic's estimate had assumed.
- Cause: the ring nodes' own device load is about 20 fF, so 11 fF of wire cost nearly half the
  speed; the hops spanned two columns and every node rose through its column to both converters.
- Fix: each stage shares a slice with the two converters that read it, stages 0 1 2 on top and
  4 3 below across a vdda hub, so hops are one slice long (4.8 ... 6.4 fF per node); the ring was
  resized for that wire (loads 1.9/0.7 and the tails with them).

## Converters slow when drawn
- Seen: on the compact floorplan the extracted converters took 400 ... 450 ps to rise and 530 ... 555
  ps to fall at tt against 150 ... 286 ps on the schematic, and the tap intervals spread 18.7 % of a
  step against 6.3 % (scratch copies of the vco bench with every tap saved).
- Cause: each converter's x node ran 14 um in met3 across the ring channel to its inverter
  (4.7 fF), against a drive of a few tens of uA.
- Fix: the inverter, XKN and XN4 beside PA's and XM1's drains, and x across the ring channel in
  one met1 line: 1.75 fF, rising delays 212 ... 236 ps, spread 13.9 % (rising) and 10.3 % (falling).
  The ring nodes gained 0.4 ... 0.65 fF for it.

## Layout: tails shorted, LVT markings too close
- Seen: after the resize (tails 80/0.5), LVS of the drawn core failed with vbn and vssa
  miswired; KLayout's deck reported LVT marking spacing under 0.38 um between neighbouring pair
  strips.
- Cause: a stage's tail in 16 fingers of 5 um was wider than its slice and ran into the next
  stage's tail; each LVT strip carried its own marking.
- Fix: the tails drawn as 12 fingers of 6.665 um (79.98 um in all), and neighbouring LVT strips
  under one marking.

## Bias loop's phase margin of 37 degrees on the drawn core, at the ring's balanced point
- Seen: bias bench on the extracted core, ss_cold, vin = 1.5 V (signoff sim): 37 degrees with
  the loop gain peaking near 300 kHz, against 96 degrees on the schematic; the settle bench at
  the same corner settled in 35 ns with no ringing.
- Cause: the AC point was the ring's balanced equilibrium, which the running ring only passes
  through. There the converters' inner nodes sit at high impedance, and the extracted wiring
  couples them to vbn (2.6 fF from each of five e nodes), closing a slow loop that a running
  ring, whose converters swing rail to rail, does not have.
- Fix (in the bench): the loop gain is taken with the ring held in a switched state by its own
  kick, as between crossings: 73 degrees at that point, 71.9 ... 79.5 degrees over the corners.
  The tails' headroom is still read at the balanced point, where it is least.

## Bias loop at 47 degrees with the ring held by the kick alone
- Seen: CI's bias bench on the extracted core, ss_cold, vin = 1.5 V: 47.2 degrees (UGF 11.8 MHz),
  the loop gain's phase falling to -137 degrees near 20 MHz and coming back above 40 MHz; 71.3 ...
  77.0 degrees at the other seven points. Scratch copies of the same deck read 74 ... 78 degrees
  with any one group of wiring capacitors left out, although capacitors do not move an operating
  point.
- Cause: the held point was not a switched one. The kick pulled on0 down, but stage 0's own
  pair (the ring's odd sign) pulled op0 down too, to 0.36 V against vctrl = 0.66 V. With both of
  its inputs low, stage 1's pair starved; both its outputs rose to vdda, stage 2 sat at its
  balance and stages 3 and 4 near it, at full gain. The ring's own dynamics then entered the loop
  gain as a pole-zero pair near 3 and 30 MHz. The operating-point search lands on one of several
  such resting states, which is why unrelated wiring moved the figure.
- Fix (in the circuit): a PMOS on op0 (W/L = 1/0.15, gate at kick_n) holds op0 up while on0 is
  held down. Every stage from 1 to 4 then rests fully switched (vdda on one side, vctrl on the
  other), and the same scratch decks read 73.8 ... 79.1 degrees at all eight points, UGF 13.2 ...
  27.6 MHz (extracted core with the device added to its netlist by hand).

## The bow's supply share, and a regulated ring rail (analysis, not built)
- Seen: the bow of f(vin) follows VDDA with the sign of its slope. First cut (settled scratch
  runs, schematic): -4.31 % at 1.62 V and +1.58 % at 1.98 V at tt, 16 points a volt. After
  attempt 1 above (the buffer's window sliding 0.82 V per volt of VDDA): +1.96 % at 1.62 V
  against -0.59 % at 1.80 V, 14 points a volt. Against a budget of 0.6 %, the supply's ten per
  cent alone takes two to three times the budget.
- Cause: the loads' overdrive is vdda - vctrl - |Vtp|. The buffer makes vctrl follow a
  ground-referenced input, so any part of VDDA that the window does not follow moves the window
  along the ring's S-shaped curve, whose curvature changes sign within the range. No fixed
  pre-distortion cancels a bow whose sign follows the supply.
- What would remove it (estimates from the figures above, not simulated): the ring, the replica
  and the buffer's lift on a rail regulated at about 1.45 V from VDDA (at least 1.62 V): an
  error amplifier against a reference, a PMOS pass device and a decoupling capacitor.
  - Line regulation of 31 dB (a loop gain of about 35 at DC) leaves 10 mV of rail for VDDA's
    0.36 V, about 0.15 points of bow at 14 points a volt.
  - The window then sits at the same place at every supply, so one alpha and one lift serve
    every corner; what remains is the loads' threshold over process and temperature, which the
    lift already follows.
  - Dropout: 170 mV at 1.62 V for a pass device carrying the ring's 0.8 ... 1 mA, which sets it
    at about W/L = 60/0.15 (LVT) and needs the error amplifier's output to reach near vssa.
  - Cost: about 50 uA for the error amplifier; a reference (a block of its own, with its own
    start-up and trim); a decoupling MIM of 10 ... 20 pF for the ring's supply ripple at its
    own rate (2500 ... 5000 um^2 at 2 fF/um^2, about half the drawn core again); range, since
    every corner loses the headroom that VDDA gives above 1.45 V today; the loads would be
    resized for it and the range checked again against the row's 200 MHz (268 MHz at ss_hot
    now, extracted).
- The same share, with the other sign, fails the row at the crossing ff_cold_1v98 (1.98 V,
  -40 C): a bow of -1.74 % of full scale against the 1.17 % that 3 LSB allow (crossings run of
  commit 11d4962, extracted lapra_vco; LAPRA at the crossings).
- Not built in this revision: it needs a block outside the five. The row inl stays pending at
  ss_cold, with its best figure, and at ff_cold_1v98 (signoff/pending).

## Logic: a short en low pulse between two captures leaves valid set
- Seen: logic bench (`signoff sim signoff/lapra.toml logic`, case enable_toggles), 3 records in
  each of the three timed copies: valid high on a window whose count the pulse had reset (d_raw
  860, 1064 and 1233 in the tt copy, counted across the reset).
- Cause: en low resets the ring-clocked chain at once, but valid and its history en_h only
  follow en as the capture bank samples it on clk_s rising. A pulse of en low that starts and
  ends between two rising edges is never sampled, so the next difference, taken across the
  reset, comes out valid.
- Fix (for rtl/lapra_logic.sv, not made on this branch): clear en_h and valid, with d_raw and
  code, asynchronously while en is low, so that every turn-on masks three differences again.

## Logic: outputs unknown while en is low
- Seen: the logic bench's reset test (en low, clk_s, taps, gain and offset unknown): all 21
  output bits X after 1 us (valid, d_raw, code).
- Cause: the output registers on clk_s falling have no reset. With no clock edge they keep
  their power-up X.
- Fix: the same asynchronous clear as above.

## Logic: one period off at the slow corner's fastest ring at any input
- Seen: logic bench, copy with the ss_n40C_1v60 Liberty timing on a ring at 690 MHz (vin = 0),
  its base and skew tables: 9 to 17 of 48 windows with D ten steps off, and one more in the
  ramp's first window after that case. The codes are right (0, clipped).
- Cause: the Timing rule times the copies into the shadows and the words' reads at the fastest
  ring in range (540 MHz at ss_cold). Above it, with 909 ps clock-to-Q and 405 ps setup, a read
  may miss one period, which the rule accepts because the code clips at 0. d_raw carries it.
- Fix: open. The bench counts every such D (the row logic_bench counts d_raw as well as code).
## Flow: even taps reached the bank through their clock tree
- Seen: first routed run with the stock tree builder on every clock (flow/run.py's STA at
  ss_n40C_1v60): t0, t2, t4, t6 and t8 reached their bank registers through two clkbuf_16,
  the other taps by wire alone, so the taps arrived 0.81 ns apart; K's shift missed by 15 ps
  and the copy into s2 by 23 ps under the trees' derated latency.
- Cause: the tree builder takes a tap's bank register as one more sink of the tap's clock net,
  and builds a tree of its own for it.
- Fix: clock buffers by hand before the floorplan and the tree on clk_s alone
  (flow/clock_buffers.tcl). Ordinary slack then met at every corner.

## Flow: the words' reads did not fit 0.8 of a period at ss_cold
- Seen: with the taps wired straight to the bank, K was read up to 0.18 ns late at
  ss_n40C_1v60 (s1 and s2 by 0.04 ns).
- Cause: a word comes through its tap's clock buffer, a clock-to-Q of 0.9 ns and the bank's
  setup, and a tap through its wire alone. The logic's budget counted only the clock-to-Q and
  setup.
- Fix: each tap through a clkbuf_8 of its own, which every path to the bank then shares, and the
  bank's word registers one clkbuf_8 later on clk_s. Every word bound met at every corner; the
  smallest margin left is s1's change after the latest tap, 55 ps at ss_cold.

## Flow: taps outside a tenth of a tap step at the bank
- Seen: flow/run.py with the trim: the taps reach the bank within 27 ps (late) and 54 ps (early)
  of each other at ss_n40C_1v60 and 11 / 15 ps at ff_n40C_1v95, against 17.6 and 7.9 ps; 20
  relative misses over the three corners.
- Cause: each input cell (buf_1) drives a wire to its tap's clkbuf_8 whose length follows the
  placement, and at ss_cold a buf_1 adds about 5 ps a femtofarad (tap 0's input net 4.6 fF,
  tap 2's 5.9 fF, 24 ps apart on the rising edge).
- Attempt 1: each tap in one fixed slice at the core's left edge (flow/tap_slices.tcl, before
  global placement): its pin on a met3 track level with the clkbuf_8's input, then the
  clkbuf_8, the clkbuf_2 after it and the bank register, in every second row. Tap spread
  3.0 / 6.6 ps (ss_n40C_1v60), 3.4 / 4.6 ps (ss_100C_1v60), 1.2 / 1.8 ps (ff_n40C_1v95), no
  relative miss; but the copy into s1 missed setup by 75 ps at ss_n40C_1v60. t0's clkbuf_2,
  now at the edge, drove its registers through 19 fF and reached K 0.62 ns after the edge
  with a 0.22 ns transition, 0.16 ns after t8 reached s1.
- Fix (attempt 2): the second buffer of every tap a clkbuf_8, loaded or not, so that the ten
  slices stay alike. Tap spread 2.5 / 5.5, 2.9 / 3.9 and 1.2 / 1.6 ps; setup +0.050 ns at
  ss_n40C_1v60; 0 violations (`signoff sim signoff/lapra.toml flow`). The estimate of VDDD
  rose from 1.78 to 2.32 mA at ff_n40C_1v95, the fastest ring.

## Gate-level sweep: delays that Icarus did not apply as written
- Seen: the first gate-level sweep on the routed netlist read every D within a step even with
  600 ps planted on tap 3's bank wire.
- Cause: Icarus 13 reads an SDF INTERCONNECT value in picoseconds and an IOPATH value in the
  cells' nanoseconds, whatever the file's TIMESCALE, so every wire ran a thousand times short.
  It also split escaped instance names at their dots and left the operating point's triples
  undefined.
- Fix: flow/sweep.py writes the wires in picoseconds, makes the names plain in the netlist and
  the SDF, and drops the operating point; the bench measures tap 0's wire and buffer against the
  file and fails on a difference. The planted 600 ps then gives 9 misses.

## Gate-level sweep: setup folded into the tap samplers
- Seen: with each flop's setup added to its data wire, 8 reads at ss_n40C_1v60 and 1 at
  ff_n40C_1v95 were two steps off in range.
- Cause: a dfxtp_1 at ss_n40C_1v60 has about 0.11 ns of setup for rising data and 0.34 ns for falling
  data, so folded into the bank's tap registers it delayed each tap's falling edge 0.23 ns, more
  than a step, against its rising edge. The Liberty window bounds where the capture is
  uncertain. It does not move the sampling instant.
- Fix: the bank's tap registers take no setup, as in the logic's Icarus test, where their
  capture is the aperture; every other flop keeps its setup.
