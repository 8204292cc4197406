# LAPRA logic (RTL)

`lapra_logic.sv` counts the ring in tap steps (pi/5). For each 200 ns clk_s window it gives the
phase advance `d_raw` and a `valid` flag. Both are registered on clk_s falling. The trim (code,
gain, offset) is not in this revision. `lapra_cosim.sv` puts the logic behind one input vector
and one output vector for ngspice's d_cosim.

```
lapra_logic #(RBITS = 5, TCQ_PS = 0) (input [9:0] tap, input clk_s, input en,
                                      output [11:0] d_raw, output valid)
```

## What it does (LAPRA architecture, section "Logic (clocked by the ring)")

- **One chain with shadows, all clocked by the ring.**
  - `j`: a Johnson divide-by-10 on t0 rising. Bits 2 and 4 take the majority of their shift
    input, its predecessor and themselves. This leaves the ten legal states alone, and any of
    the 32 states joins the legal cycle within 3 clocks (one gate on each of those bits).
  - `r`: a ripple counter that steps on j[4] rising (j enters state 5).
  - `sj`: takes `j` on t0 falling (not on t5).
  - `sr`: takes `r` on j[4] falling (j enters state 0).
  - While en is low, the chain is held in asynchronous reset. Three t0 rising edges after en
    rises (en taken into the t0 domain), the reset is released. `sj` resets to state 9, so
    s = sj + 1 = j holds from the release.
- **Read.** One bank takes tap, j, sj, r, sr and en on clk_s rising.
  - t0 = 1: s = sj + 1; otherwise s = j.
  - s in 5..7: rr = sr + 1; otherwise rr = r.
  - **N = 10 rr + ((s + 5) mod 10).** The plan's 10 rr + s reads ten periods high in states
    5..9, where r has already stepped. With the (s + 5) mod 10 form, N advances by exactly one
    per period and carries a constant offset of 5 that cancels in D.
  - m = t0 ? popcount(t1..t4) : 5 + popcount(t6..t9).
  - P = 10 N + m.
  - The previous capture is kept as its P (12 bits).
  - D = (P - P_prev) mod 3200.
  - t5 is not read.
- **Output on clk_s falling.**
  - valid is low for the first three differences after the bank first captures en = 1, and
    rises with the fourth. Example: with en 1 ns before an edge at T, valid rises at T + 700 ns.
  - When en goes low, the chain resets at once. valid goes low at the falling edge after the
    bank captures en = 0.
- **TCQ_PS** is for simulation only. It sets the clock-to-Q of the ring-clocked flops (an
  intra-assignment delay). Synthesis defines `SYNTHESIS` and sees no delay: without this,
  `read_slang` rejects the delay as an unsynthesisable timing control.

## Build and check (from the repository root; `include rtl/rtl.mk`)

| target | command it runs |
|---|---|
| `make rtl-cosim` | `iverilog -g2012 -Wall -s lapra_cosim -o build/rtl/lapra_cosim.vvp rtl/lapra_cosim.sv rtl/lapra_logic.sv` |
| `make rtl-test` | `python3 tests/rtl/run_rtl_test.py --build build/rtl` (also `pytest tests/test_rtl.py`) |
| `make rtl-synth` | `yosys -p 'read_slang rtl/lapra_logic.sv; synth -top lapra_logic; select -assert-none t:$_DLATCH* t:$dlatch t:$adlatch; stat'` |

**Yosys** (`yosys -p 'read_slang rtl/lapra_logic.sv; synth -top lapra_logic'`):
- Reads with 0 errors and 0 warnings.
- No latches.
- 352 generic cells, 81 of them flip-flops.
- A trial mapping onto sky130_fd_sc_hd (tt Liberty, `dfflibmap` + `abc`, no dont_use list)
  gave 313 cells and 3382 um2. This is not the flow.

## Icarus test (tests/rtl, not the sign-off bench)

**The model.**
- A behavioural ring integrates its frequency in tap steps. At every whole step it moves two
  taps, each through its own converter's rise or fall delay.
- clk_s runs at 5 MHz.
- Three copies of the logic see the same taps, with clock-to-Q of 0, 300 ps (about tt) and
  700 ps (about slow Liberty).
- Each D is judged against D_ref = P_true(t_k) - P_true(t_k-1), where P_true counts whole
  steps of the true phase. A read at a tap edge may be one step off, so |D - D_ref| <= 1 passes.

**Cases** (each is reported for each copy):
- `sweep_f30/200/500/1000/1500`: 64 windows each, with the sample moving 0.618 of a step per
  window.
- `sweep_ramp_30_1500`: the frequency ramps from 30 to 1500 MHz.
- `start_t5_first`
- `runts_t0_start`: 1 to 8 glitches of 20 to 150 ps on t0 before the ring starts.
- `skew_t5_leads_t0_fall`: 0.2, 0.4 and 0.6 ns at 30.9 and 150.9 MHz; 20 ps at 1 and 1.5 GHz.
- `rise_fall_asymmetry`: 40 ps rise, 100 ps fall.
- `rise_fall_asymmetry_budget`: the fall 20% of a step later than the rise.
- `johnson_32_states`: every start state, manual clock.
- `johnson_forced_running`: the same 32 states forced into a running ring.
- `n_formula`: P - P_true must stay one constant at every read. 6.4, 9.4 and 200 periods per
  window; every Johnson state is read.
- `valid_timing`
- `reset_no_x`: no X or Z on any output from four edges after en rises.

**Result (run as above): 38 passed, 10 failed.** The misses are kept:

- **All copies with 700 ps clock-to-Q at 1 GHz and above** (`sweep_f1000`, `sweep_f1500`,
  `sweep_ramp` from 735 MHz, `start_t5_first`, `skew`, `rise_fall_asymmetry_budget`,
  `n_formula`: the `_tcq700` cases).
  - The shadow `sj` needs clock-to-Q < T/2.
  - The ripple needs (1 + RBITS) x clock-to-Q < 3 T.
  - Both reduce to f < 1 / (2 tcq): 714 MHz at 700 ps, 1.67 GHz at 300 ps.
  - A scratch sweep passed at 692 MHz and missed at 742 MHz with 700 ps.
  - With setup time, the limit is lower. The flow must time each corner against its own
    fastest ring (design review F10).
- **`rise_fall_asymmetry` (all copies).**
  - At 1 GHz, a 60 ps rise/fall difference plus spread is 0.6 to 0.8 of a step, beyond the
    20% tap-edge budget.
  - One read lands two steps off, so one D is off by 2.
  - The same asymmetry within the budget passes (`rise_fall_asymmetry_budget`, 0 and 300 ps).

**Checked by mutation (scratch copies).** Each of these changes made the test miss:
- the plan's N = 10 r + s;
- sj on t5 rising;
- a plain Johnson counter;
- valid one difference early;
- en held at 0 from time zero with no edge (reset_no_x).

## d_cosim (ngspice 45, Icarus 13)

**Setup.**
- In the run folder: `ln -s <repo>/build/rtl/lapra_cosim.vvp lapra_cosim`. ngspice lowers the
  case of sim_args, so the name must be lower case.
- The lines that worked:

```
.model abr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aadc [en clk_s t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] [den dclk dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] abr
adut [den dclk dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [dvalid dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] dut
.model dut d_cosim(simulation="ivlng" sim_args=["lapra_cosim"] delay=1e-12)
adac [dvalid dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [valid d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] dbr
.model dbr dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1e-12 t_fall=1e-12)
```

- The vector bits go in most-significant first: din = {en, clk_s, t9..t0}, dout = {valid,
  d11..d0}.
- d_cosim's own output `delay` defaults to 1 ns. Above it is set to 1 ps.

**Result** (behavioural pulse taps, no transistors; a scratch deck). Deck: ten 1 GHz pulse taps, clk_s rising at 1 ns + k x 200 ns, en at 20 ns.
- d_raw = 2000 in every window from 500 ns on.
- valid rises at 901.0 ns.
- With 730 MHz taps (period 1.37 ns): 1460, and once 1459 (expected 1459.85).

**Run time.** 2 us of co-simulation at 1 GHz took 12 to 21 s wall clock on one thread (about
7 to 10 s user plus 5 to 8 s system) on the shared machine. The same deck without the d_cosim
instance took 2.6 s.

## Limits and notes

- **X at time zero.** In simulation, en must make an edge to low (X to 0) for the asynchronous
  resets to act. An en that is 0 from time zero with no event leaves the chain X. In silicon
  the reset is a level.
- **en falling just before a clk_s edge.** If en falls within a flop's aperture before a
  clk_s edge, the chain may reset before the capture while en is still captured as 1. That one
  D would be flagged valid. The host is expected to stop conversions first.
- **Icarus 13 quirk.** `$isunknown` of a concatenation always returns 1, so the test uses
  `^{...} === 1'bx` instead.
