LAPRA design review record
==================================

The plan was reviewed three times by readers who had no part in it: the plan of the whole
converter (F1 ... F11), the plan as first built (the second review's cases 1 ... 5), and the plan of
the corners, the drawn core, the model, the trim logic and the flow (G1 ... G5, with the cases
that the review of the first cut measured, R1 ... R8). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Rows, benches and
cases are named as in the sign-off configuration (``signoff/lapra.toml``, ``signoff/vco.toml``),
the logic's Icarus test (``tests/rtl``) and the design notes. Whether a row is met is in the
sign-off report and in ``signoff/pending``, not here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - F1
     - Two counters on t0 and t5, read apart, give codes off by 10 and by 100 x 2^j steps.
     - high
     - One counting chain with shadows, each word read only while it is still (K on t0, shadows
       on t8, t6, t4, t2; Q and R behind K).
     - Icarus test: clk_s swept across ring edges (sweep, start_t5_first, skew_shadow_taps,
       fastest_* with each corner's Liberty clock-to-Q and setup); rows convert_tt and convert.
   * - F2
     - pfet_01v8 loads are subthreshold at vin = 1.5 V, ss_cold: fmin of a few MHz.
     - high
     - Loads and replica on pfet_01v8_lvt; the buffer's window follows the loads' threshold.
     - Row tuning_fmin on the extracted core at every corner; the ss_cold corner and the
       crossings (Crossings).
   * - F3
     - An NMOS-input bias amplifier stops near 0.7 V of common mode.
     - high
     - pfet_01v8_lvt pair in a symmetric OTA.
     - Bias bench at vin 0.9 and 1.5 V (row bias_pm), printing replica_error_mv.
   * - F4
     - Powered down, the follower drives the vctrl clamp.
     - high
     - vctrl held at vdda while off; every reference fed from en; the attenuator's and the offset
       reference's grounds switched by en.
     - Powerdown bench with vin at 1.5 V (row idd_off at ff_hot, printed at every corner); the
       circuit fault buffer_sink_reference_on_vdda.
   * - F5
     - The logic's VDDD leakage is in no budget.
     - medium
     - VDDD off in sleep, an integration requirement (Architecture notes).
     - The datasheet's logic supply section: VDDD converting from the flow's power report and
       leakage from the ff Liberty at 100 C.
   * - F6
     - The start-up figure is blind on the clip rails, and its en phase is not the worst.
     - high
     - Validity judged on d_raw, both en phases in one run with a sleep between, first three
       differences masked, code registered on clk_s falling.
     - Start-up bench (row startup, vin 0.9 and 1.5 V, every corner).
   * - F7
     - Benches with the bias and no enable sit on the dead root.
     - high
     - en raised through lapra_enable in every transient bench; the bias bench seeds the live
       root; the amplifier's tail has a part fed by en.
     - Row bias_live (tail_ua).
   * - F8
     - The ring starts from a symmetric state; runt edges corrupt the counters.
     - medium
     - Kick on stage 0: on0 pulled down and op0 up, so that the ring rests fully switched;
       chain in reset until the kick has ended; Q corrects any illegal code on its own clock.
     - Start-up bench at ss_cold, vin 1.5 V; Icarus test runts_t0_start and johnson_32_states
       (the 32 states of Q and K, at most four clocks).
   * - F9
     - Follower bow, single-window calibration and rounding exceed 2 LSB.
     - high
     - Calibration from 8 windows at each end; the buffer's window; the bow over corners is
       measured (Design failures, The bow over corners).
     - Rows inl_tt, inl, inl_mismatch (inl pending at ss_cold, with figures, and at the
       crossing ff_cold_1v98 from its bow); tuning bow_pct;
       tests of lapra.trim (calibration from fewer than 8 windows fails).
   * - F10
     - A short count span aliases at the fastest ring.
     - high
     - Span 3200 steps (1.6 GHz over 200 ns), above the fastest ring of every corner and crossing.
     - tuning.fabs_mhz at every corner; the fast cold crossing (Crossings); rows
       overrange_code_below and overrange_code_above (0.8 and 1.6 V give 0 and 255); the
       trim's test over every D the count gives (tests/test_trim_fixed.py) and the Icarus
       test's trim_formula case.
   * - F11
     - A five-transistor converter cannot reach CMOS levels.
     - medium
     - lapra_d2s, a mirrored current comparator with an inverter.
     - Taps and tuning benches read the taps at the logic's input cells.
   * - Case 1
     - valid rises on a code from an unsettled window.
     - high
     - The start-up bench fails if the D at valid's first rise, or any later valid D, leaves the
       settled band.
     - Row startup; tests of lapra.startup.
   * - Case 2
     - SJ clocked by t5 and selected by t0 moves while it is read.
     - high
     - Shadows on later taps, each read only while it is still.
     - Icarus test skew_shadow_taps and the fastest_* cases.
   * - Case 3
     - Routed tap-to-capture delays are not checked.
     - high
     - The flow's relative constraints (Architecture notes, Flow): each tap's buffers and bank
       register in a fixed slice beside its pin.
     - Flow bench (row flow_violations counts the relative misses), its test with a planted
       late tap, and the routed netlist's clk_s sweep with SDF (make flow-sweep).
   * - Case 4
     - An over-range input cuts the self-bias to nothing.
     - high
     - A 12 uA part of the amplifier's tail fed by en.
     - Over-range bench (project row overrange_recovery, every corner).
   * - Case 5
     - N = 10 r + s reads ten periods high where R has stepped.
     - high
     - N = 20 r + ((frame + 8) mod 20).
     - Icarus test n_formula.
   * - R1
     - The ring's and replica's tails are out of saturation at the fast end (vctrl 0.21 ... 0.28 V
       at vin = 0.9 V).
     - high
     - Tails 80/0.5, LVT pair, the buffer's window lifted to vctrl >= 0.3 V.
     - Project row tail_margin_mv (bias bench, every corner, vin 0.9 and 1.5 V).
   * - R2
     - The ring's bow changes sign with VDDA.
     - high
     - The tails fixed; the window follows part of VDDA and the loads' threshold. A regulated
       ring rail would remove the rest and is written up, not built (Design failures).
     - tuning.bow_pct at every corner; VDDA ends in the crossings and the bow record; row inl_tt
       (met), row inl (pending at ss_cold).
   * - R3
     - The tuning bench reads unsettled plateaus.
     - medium
     - Each plateau counted from the first period that stays within 0.05 % of its final value;
       a drift over 0.05 % fails the run.
     - Tuning bench; tests of lapra.settle and lapra.tuning.
   * - R4
     - Extraction takes more range than the schematic leaves.
     - high
     - The ring sized for its drawn wire; the core drawn compact and signed off extracted.
     - Rows tuning_fmin and tuning_range on the extracted core at every corner.
   * - R5
     - CI costs more than two cores finish in 120 minutes.
     - high
     - KLU in every transient deck, the start-up's two phases in one run, bypass in start-up and
       over-range only, faults on short benches.
     - The runtime notes of each CI run.
   * - R6
     - The runtime notes and MAX_STEP's comment stated d_cosim's cost and the integration error
       wrongly.
     - low
     - Both measured and corrected.
     - Runtime notes; the comment in benches/converter.py.
   * - R7
     - The staircase plot of code against input hides a 5 LSB error.
     - low
     - Each level's code error in LSB, per corner, is plotted instead.
     - scripts/demo.py; the README's plot.
   * - R8
     - The logic's fastest-ring cases were not at real corners and crossings.
     - high
     - Cases at the fastest ring in range and at any input, per corner and the fast cold
       crossing, with that corner's Liberty clock-to-Q and setup; the counting chain redesigned
       to meet them (Design failures).
     - Icarus test fastest_* cases.
   * - G1
     - The CPU budget does not close.
     - high
     - A table of bench x corner x simulated microseconds, closed on paper, and the levers of R5.
     - Runtime notes.
   * - G2
     - The flow cannot time each corner against its own ring; the shadow path fails the slow
       corner.
     - high
     - Shadows on later taps (0.8 of a period each); one OpenSTA run per corner (the flow's plan).
     - Icarus test fastest_* cases; the flow bench's OpenSTA run per corner (rows
       flow_slack_slow and flow_slack_fast); the logic bench's slow and fast copies.
   * - G3
     - The bias bench cannot run on the extracted core.
     - high
     - lapra_vco brings the amplifier's output out as vamp; the bench injects at the core's ports
       with the ring held fully switched by its kick; the tail margin from node voltages.
     - Bias bench on the extracted core (rows bias_pm, bias_live, tail_margin_mv).
   * - G4
     - The bow budget does not close the INL rows.
     - high
     - Bow budget 0.35 % at tt and 0.6 % at every corner and crossing, settled, against the
       code-8/248 line.
     - tuning.bow_pct; rows inl_tt and inl_mismatch (met), inl (pending at ss_cold).
   * - G5
     - The model's parameters come from benches that it cannot read.
     - medium
     - Every bench that runs the model derives its parameters from its own runs: the model
       bench and the staircase each make a table at their corner; the logic bench reads the
       committed tt table with its generator (make model-table-tt).
     - Model bench (rows enob, enob_tt), staircase (row model_agreement); the circuit fault
       offset_reference_resistor_tenfold (row enob_tt).
