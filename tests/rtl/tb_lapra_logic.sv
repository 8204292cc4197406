// Icarus test of lapra_logic (not the sign-off logic bench).
//
// A behavioural ring: its phase (in tap steps, pi/5) advances at 10 f; each time it crosses a
// whole step j, tap (j mod 10) rises and tap (j + 5 mod 10) falls, each through its own
// converter delay (rise and fall apart). P_true = the last whole step crossed, counted from a
// fixed origin per run. clk_s is 5 MHz (rising edges at 1 ns + k x 200 ns); every difference
// the logic gives while valid is judged against D_ref = P_true(t_k) - P_true(t_k-1).
// A read at a tap edge may be one step off, so |D - D_ref| <= 1 passes and more is a miss.
//
// Three copies of the logic see the same taps, with ring-clocked clock-to-Q 0, 300 ps (about
// tt Liberty) and 700 ps (about slow Liberty); each case is reported for each copy.
// Every line is "case NAME: pass|MISS details"; the end is "N passed, N failed" and the
// misses by name.
`timescale 1ps/1fs

module tb_lapra_logic;
  localparam int SPAN = 3200;       // 100 x 2^RBITS, RBITS = 5
  localparam int ND   = 3;
  localparam real TW  = 200000.0;   // window, ps

  int tcq_ps [ND];

  logic [9:0] tap = '0;
  logic       clk_s = 1'b0;
  logic       en;               // unknown at power-up; the host drives it low at once
  initial #1 en = 1'b0;
  wire [11:0] d0, d1, d2;
  wire        v0, v1, v2;

  lapra_logic #(.TCQ_PS(0))   dut0 (.tap(tap), .clk_s(clk_s), .en(en), .d_raw(d0), .valid(v0));
  lapra_logic #(.TCQ_PS(300)) dut1 (.tap(tap), .clk_s(clk_s), .en(en), .d_raw(d1), .valid(v1));
  lapra_logic #(.TCQ_PS(700)) dut2 (.tap(tap), .clk_s(clk_s), .en(en), .d_raw(d2), .valid(v2));

  function automatic logic [11:0] get_d(int i);
    case (i) 0: return d0; 1: return d1; default: return d2; endcase
  endfunction
  function automatic logic get_v(int i);
    case (i) 0: return v0; 1: return v1; default: return v2; endcase
  endfunction
  function automatic logic [4:0] get_j(int i);
    case (i) 0: return dut0.j; 1: return dut1.j; default: return dut2.j; endcase
  endfunction
  function automatic int get_p(int i);      // P of the current capture
    case (i) 0: return dut0.p_cur; 1: return dut1.p_cur; default: return dut2.p_cur; endcase
  endfunction
  function automatic int get_pplan(int i);  // P by the plan's N = 10 r + s, for comparison
    case (i)
      0: return 100 * dut0.rr + 10 * dut0.s + dut0.m;
      1: return 100 * dut1.rr + 10 * dut1.s + dut1.m;
      default: return 100 * dut2.rr + 10 * dut2.s + dut2.m;
    endcase
  endfunction
  function automatic int get_s(int i);
    case (i) 0: return dut0.s; 1: return dut1.s; default: return dut2.s; endcase
  endfunction

  // circular difference in (-SPAN/2, SPAN/2]
  function automatic int wrapd(int x);
    int y;
    y = x % SPAN;
    if (y < 0) y += SPAN;
    if (y > SPAN / 2) y -= SPAN;
    return y;
  endfunction
  function automatic int iabs(int x);
    return x < 0 ? -x : x;
  endfunction

  // fixed-seed generator
  int unsigned seed = 32'd20240611;
  function automatic real rnd();   // 0 <= rnd < 1
    seed = seed * 32'd1664525 + 32'd1013904223;
    return real'(seed >> 8) / 16777216.0;
  endfunction

  // ------------------------------------------------------------------ the ring
  real    f_mhz = 100.0;
  real    phi = 0.0;                // phase at the last whole step, steps
  longint ptrue = 0;
  bit     ring_on = 1'b0;
  int     ring_gen = 0;
  real    dr [10];                  // converter rise delay, ps
  real    df [10];                  // converter fall delay, ps

  int     rg, rk, rkf;
  longint rjn;
  real    rdt;
  always begin
    wait (ring_on);
    rg = ring_gen;
    while (ring_on && rg == ring_gen) begin
      rjn = longint'($floor(phi)) + 1;
      rdt = (real'(rjn) - phi) * 1.0e5 / f_mhz;   // ps to the next whole step
      #(rdt);
      if (!(ring_on && rg == ring_gen)) break;
      phi   = real'(rjn);
      ptrue = rjn;
      rk    = int'(rjn % 10);
      rkf   = (rk + 5) % 10;
      tap[rk]  <= #(dr[rk])  1'b1;
      tap[rkf] <= #(df[rkf]) 1'b0;
    end
  end

  task automatic delays_nominal();
    for (int k = 0; k < 10; k++) begin dr[k] = 0.0; df[k] = 0.0; end
  endtask

  // ------------------------------------------------------------------ clk_s
  initial begin
    #1000;
    forever begin clk_s = 1'b1; #100000; clk_s = 1'b0; #100000; end
  end

  // ------------------------------------------------------------------ bookkeeping
  int     cons = 0;                 // consecutive rising edges that saw en = 1
  longint pt_prev = 0, pt_cur = 0;
  real    tr_prev = 0.0, tr_cur = 0.0;
  bit     case_on = 1'b0;           // judge reads
  real    t_skip_until = 0.0;       // windows opening before this are not judged
  bit     xcheck_on = 1'b0;
  bit     nform_on = 1'b0;          // N-formula records (case n_formula)

  int     n_ok [ND], n_bad [ND], n_skip [ND], n_vbad [ND], worst [ND];
  string  first_bad [ND];
  int     x_reads [ND], x_bad [ND];
  string  x_first [ND];

  int     hist_p  [ND][SPAN];       // P - P_true offsets
  int     hist_pl [ND][SPAN];       // the plan's formula, same reads
  int     n_nf [ND];
  int     scov [ND][10];

  int     n_pass = 0, n_fail = 0;
  string  misses = "";

  task automatic clear_case();
    for (int i = 0; i < ND; i++) begin
      n_ok[i] = 0; n_bad[i] = 0; n_skip[i] = 0; n_vbad[i] = 0; worst[i] = 0; first_bad[i] = "";
      n_nf[i] = 0;
      for (int b = 0; b < SPAN; b++) begin hist_p[i][b] = 0; hist_pl[i][b] = 0; end
      for (int b = 0; b < 10; b++) scov[i][b] = 0;
    end
  endtask

  task automatic verdict(input string name, input bit ok, input string details);
    if (ok) $display("case %s: pass %s", name, details);
    else    $display("case %s: MISS %s", name, details);
    if (ok) n_pass++;
    else begin
      n_fail++;
      if (misses == "") misses = name;
      else              misses = {misses, " ", name};
    end
  endtask

  // the D judgement for one case, per copy
  task automatic report_d(input string base, input int min_reads, input string note);
    string det;
    bit ok;
    for (int i = 0; i < ND; i++) begin
      ok = (n_bad[i] == 0) && (n_vbad[i] == 0) && (n_ok[i] >= min_reads);
      det = $sformatf("%s (%0d reads judged, %0d off by more than 1 step, worst |D - D_ref| = %0d, %0d skipped, %0d valid wrong)",
                      note, n_ok[i] + n_bad[i], n_bad[i], worst[i], n_skip[i], n_vbad[i]);
      if (n_ok[i] + n_bad[i] < min_reads)
        det = {det, $sformatf(" fewer than %0d reads judged", min_reads)};
      if (n_bad[i] != 0) det = {det, " first: ", first_bad[i]};
      verdict($sformatf("%s_tcq%0d", base, tcq_ps[i]), ok, det);
    end
  endtask

  always @(posedge clk_s) begin
    tr_prev = tr_cur;  tr_cur = $realtime;
    pt_prev = pt_cur;  pt_cur = ptrue;
    cons    = en ? cons + 1 : 0;
    #1;
    if (nform_on && cons >= 4) begin
      for (int i = 0; i < ND; i++) begin
        int o, ol;
        o  = (get_p(i)     - int'(pt_cur % SPAN) + 2 * SPAN) % SPAN;
        ol = (get_pplan(i) - int'(pt_cur % SPAN) + 2 * SPAN) % SPAN;
        hist_p[i][o]++;
        hist_pl[i][ol]++;
        scov[i][get_s(i)]++;
        n_nf[i]++;
      end
    end
  end

  always @(negedge clk_s) begin
    bit exp_v;
    #1;
    exp_v = (cons >= 4);
    for (int i = 0; i < ND; i++) begin
      logic [11:0] d;
      logic        v;
      int          dref, err;
      d = get_d(i);
      v = get_v(i);
      if (xcheck_on) begin
        x_reads[i]++;
        if ((^{v, d}) === 1'bx) begin   // (Icarus 13: $isunknown of a concatenation is always 1)
          if (x_bad[i] == 0) x_first[i] = $sformatf("at %0.3f ns: valid=%b d_raw=%b", $realtime / 1000.0, v, d);
          x_bad[i]++;
        end
      end
      if (case_on) begin
        if (v !== exp_v) n_vbad[i]++;
        if (exp_v) begin
          if (tr_prev < t_skip_until) n_skip[i]++;
          else begin
            dref = int'(pt_cur - pt_prev);
            err  = ((^d) === 1'bx) ? SPAN : wrapd(int'(d) - dref);
            if (iabs(err) > worst[i]) worst[i] = iabs(err);
            if (iabs(err) <= 1) n_ok[i]++;
            else begin
              if (n_bad[i] == 0)
                first_bad[i] = $sformatf("window ending %0.3f ns, f %0.1f MHz, D=%0d D_ref=%0d",
                                         tr_cur / 1000.0, f_mhz, d, dref);
              n_bad[i]++;
            end
          end
        end
      end
    end
  end

  // ------------------------------------------------------------------ runs
  // en rises en_before_ns before a clk_s rising edge (negative: after it); the ring starts
  // after a 20 ns kick, with nrunt short glitches on t0 first; phase phi0 (steps) at start,
  // every tap from its off level 0 to its level at phi0 through its own rise delay.
  real t_en_rise = 0.0;
  task automatic start_run(input real fmhz, input real phi0, input int nrunt, input real en_before_ns);
    real w;
    @(posedge clk_s);
    if (en_before_ns >= 0.0) #(TW - en_before_ns * 1000.0);
    else                    #(-en_before_ns * 1000.0);
    en = 1'b1;
    t_en_rise = $realtime;
    #20000;
    for (int r = 0; r < nrunt; r++) begin
      w = 20.0 + 130.0 * rnd();             // 20 ... 150 ps
      tap[0] = 1'b1;
      #(w);
      tap[0] = 1'b0;
      #(700.0 + 2000.0 * rnd());
    end
    f_mhz = fmhz;
    phi   = phi0;
    ptrue = longint'($floor(phi0));
    for (int k = 0; k < 10; k++) begin
      real q;
      q = phi0 - real'(k);
      while (q < 0.0) q += 10.0;
      if (q < 5.0) tap[k] <= #(dr[k]) 1'b1;
    end
    ring_gen++;
    ring_on = 1'b1;
  endtask

  task automatic stop_run();
    en = 1'b0;
    ring_on = 1'b0;
    ring_gen++;
    #2000;
    tap = '0;
    repeat (2) @(posedge clk_s);
  endtask

  task automatic run_windows(input int n);   // n rising edges
    repeat (n) @(posedge clk_s);
    #150000;                                  // past the falling edge that reports the last
  endtask

  // steps per window A -> ring frequency (f = A / 2 MHz)
  function automatic real f_of_a(real a);
    return a / 2.0;
  endfunction

  // ------------------------------------------------------------------ Johnson (manual clock)
  function automatic int jlegal_idx(logic [4:0] v);
    case (v)
      5'b00000: return 0; 5'b00001: return 1; 5'b00011: return 2; 5'b00111: return 3;
      5'b01111: return 4; 5'b11111: return 5; 5'b11110: return 6; 5'b11100: return 7;
      5'b11000: return 8; 5'b10000: return 9;
      default:  return -1;
    endcase
  endfunction

  logic [4:0] fj;                   // state forced into j
  task automatic johnson_all_states();
    int worst_c [ND];
    int bad [ND];
    string det;
    int st;
    for (int i = 0; i < ND; i++) begin worst_c[i] = 0; bad[i] = 0; end
    ring_on = 1'b0;
    ring_gen++;
    tap = '0;
    @(posedge clk_s);
    #50000;
    en = 1'b1;
    #5000;
    repeat (4) begin tap[0] = 1'b1; #5000; tap[0] = 1'b0; #5000; end    // release the chain
    for (int s0 = 0; s0 < 32; s0++) begin
      int steps [ND];
      int prev [ND];
      fj = 5'(s0);
      force dut0.j = fj;
      force dut1.j = fj;
      force dut2.j = fj;
      #1000;
      release dut0.j;
      release dut1.j;
      release dut2.j;
      #1000;
      for (int i = 0; i < ND; i++) begin
        steps[i] = (jlegal_idx(get_j(i)) >= 0) ? 0 : -1;
        prev[i]  = jlegal_idx(get_j(i));
      end
      for (int c = 1; c <= 14; c++) begin
        tap[0] = 1'b1;
        #5000;
        for (int i = 0; i < ND; i++) begin
          st = jlegal_idx(get_j(i));
          if (steps[i] < 0) begin
            if (st >= 0) steps[i] = c;
          end else if (st != (prev[i] + 1) % 10) bad[i]++;       // left the cycle or skipped
          prev[i] = st;
        end
        tap[0] = 1'b0;
        #5000;
      end
      for (int i = 0; i < ND; i++) begin
        if (steps[i] < 0) begin bad[i]++; steps[i] = 99; end
        if (steps[i] > worst_c[i]) worst_c[i] = steps[i];
      end
    end
    en = 1'b0;
    tap = '0;
    repeat (2) @(posedge clk_s);
    for (int i = 0; i < ND; i++) begin
      det = $sformatf("(32 start states, worst %0d clocks to the legal cycle, limit 3; %0d wrong steps on the cycle after)",
                      worst_c[i], bad[i]);
      verdict($sformatf("johnson_32_states_tcq%0d", tcq_ps[i]), (worst_c[i] <= 3) && (bad[i] == 0), det);
    end
  endtask

  // ------------------------------------------------------------------ valid timing
  task automatic valid_timing();
    real t_edge, t_rise [ND], t_fall [ND], exp_rise;
    bit  ok [ND];
    string det [ND];
    for (int i = 0; i < ND; i++) begin ok[i] = 1'b1; det[i] = ""; end
    delays_nominal();
    for (int ph = 0; ph < 2; ph++) begin
      real en_lead;
      en_lead = (ph == 0) ? 1.0 : -1.0;           // en 1 ns before / 1 ns after an edge
      start_run(500.9, 3.3, 0, en_lead);
      // the clk_s rising edge (1 ns + k x 200 ns) that first captures en
      t_edge = 1000.0 + TW * $ceil((t_en_rise - 1000.0) / TW);
      for (int i = 0; i < ND; i++) t_rise[i] = -1.0;
      repeat (40) begin
        @(negedge clk_s);
        #1;
        for (int i = 0; i < ND; i++)
          if (t_rise[i] < 0.0 && get_v(i) === 1'b1) t_rise[i] = $realtime - 1.0;
        if (t_rise[0] >= 0.0 && t_rise[1] >= 0.0 && t_rise[2] >= 0.0) break;
      end
      exp_rise = t_edge + 700000.0;
      for (int i = 0; i < ND; i++)
        if (t_rise[i] != exp_rise) begin
          ok[i] = 1'b0;
          det[i] = {det[i], $sformatf(" en %0s an edge: valid rose at %0.3f ns, expected %0.3f ns;",
                    ph == 0 ? "1 ns before" : "1 ns after", t_rise[i] / 1000.0, exp_rise / 1000.0)};
        end
      // en low 50 ns after an edge: chain reset at once, valid low at the falling edge after
      // the next rising edge
      @(posedge clk_s);
      #50000;
      en = 1'b0;
      ring_on = 1'b0;
      ring_gen++;
      #2000;
      for (int i = 0; i < ND; i++)
        if (get_j(i) !== 5'b00000) begin
          ok[i] = 1'b0;
          det[i] = {det[i], " chain not reset 2 ns after en fell;"};
        end
      @(negedge clk_s); #1;
      for (int i = 0; i < ND; i++)
        if (get_v(i) !== 1'b1) begin
          ok[i] = 1'b0;
          det[i] = {det[i], " valid fell before the bank captured en = 0;"};
        end
      @(negedge clk_s); #1;
      for (int i = 0; i < ND; i++)
        if (get_v(i) !== 1'b0) begin
          ok[i] = 1'b0;
          det[i] = {det[i], " valid still high after the bank captured en = 0;"};
        end
      tap = '0;
      repeat (2) @(posedge clk_s);
    end
    for (int i = 0; i < ND; i++) begin
      if (ok[i]) det[i] = "(en 1 ns before an edge at T: valid at T + 700 ns; 1 ns after: T + 900 ns; en low: chain reset at once, valid low one window later)";
      verdict($sformatf("valid_timing_tcq%0d", tcq_ps[i]), ok[i], det[i]);
    end
  endtask

  // one run of case n_formula: P - P_true is one constant within the run (the chain and the
  // reference both restart with the run); count reads more than a step from the run's mode
  int nf_off [ND], nf_offpl [ND], nf_reads [ND];
  task automatic nform_run_eval();
    for (int i = 0; i < ND; i++) begin
      int mode, modepl;
      mode = 0; modepl = 0;
      for (int b = 0; b < SPAN; b++) begin
        if (hist_p[i][b] > hist_p[i][mode]) mode = b;
        if (hist_pl[i][b] > hist_pl[i][modepl]) modepl = b;
      end
      for (int b = 0; b < SPAN; b++) begin
        nf_reads[i] += hist_p[i][b];
        if (iabs(wrapd(b - mode)) > 1) nf_off[i] += hist_p[i][b];
        if (iabs(wrapd(b - modepl)) > 1) nf_offpl[i] += hist_pl[i][b];
        hist_p[i][b] = 0;
        hist_pl[i][b] = 0;
      end
    end
  endtask

  // ------------------------------------------------------------------ the cases
  real fnom [5];
  initial begin
    string base, det;
    tcq_ps[0] = 0; tcq_ps[1] = 300; tcq_ps[2] = 700;
    for (int i = 0; i < ND; i++) begin x_reads[i] = 0; x_bad[i] = 0; x_first[i] = ""; end
    delays_nominal();
    clear_case();

    // start with en low for a few windows; the X check starts four edges after en rises
    repeat (3) @(posedge clk_s);
    fork
      begin
        wait (en);
        repeat (4) @(posedge clk_s);
        xcheck_on = 1'b1;
      end
    join_none

    // 1. clk_s swept across ring edges: A = 2 f + 3.618034 steps a window moves the sample
    //    by 0.618 of a step each window (and the Johnson state and tap by several), 64 windows
    fnom[0] = 30.0; fnom[1] = 200.0; fnom[2] = 500.0; fnom[3] = 1000.0; fnom[4] = 1500.0;
    for (int fi = 0; fi < 5; fi++) begin
      clear_case();
      delays_nominal();
      case_on = 1'b1;
      t_skip_until = 0.0;
      start_run(f_of_a(2.0 * fnom[fi] + 3.6180339887), 10.0 * rnd(), 0, 37.0);
      run_windows(4 + 64);
      case_on = 1'b0;
      stop_run();
      report_d($sformatf("sweep_f%0d", int'(fnom[fi])), 64,
               $sformatf("[%0.1f MHz, 64 sub-step offsets 0.618 step apart]", f_of_a(2.0 * fnom[fi] + 3.6180339887)));
    end
    // slowly varying frequency: 30 -> 1500 MHz over 120 windows
    clear_case();
    delays_nominal();
    case_on = 1'b1;
    start_run(30.0, 10.0 * rnd(), 0, 37.0);
    fork
      begin
        real t0r;
        t0r = $realtime;
        while ($realtime - t0r < 120.0 * TW) begin
          #1000;
          f_mhz = 30.0 + 1470.0 * ($realtime - t0r) / (120.0 * TW);
        end
      end
    join
    case_on = 1'b0;
    stop_run();
    report_d("sweep_ramp_30_1500", 100, "[30 -> 1500 MHz over 24 us]");

    // 2. a start where t5 rises first (taps from their off level; t5 the fastest converter)
    clear_case();
    case_on = 1'b1;
    for (int r = 0; r < 4; r++) begin
      delays_nominal();
      for (int k = 0; k < 10; k++) begin dr[k] = 40.0; df[k] = 40.0; end
      dr[5] = 0.0;
      start_run((r % 2) ? 1000.9 : 200.9, (r < 2) ? 5.3 : 9.6, 0, 37.0 + 20.0 * r);
      run_windows(4 + 16);
      stop_run();
    end
    case_on = 1'b0;
    report_d("start_t5_first", 4 * 16, "[200.9 and 1000.9 MHz, start phase 5.3 and 9.6 steps, t5 the fastest converter]");

    // 3. runt edges on t0 at start (1 ... 8 glitches of 20 ... 150 ps before the ring runs)
    clear_case();
    case_on = 1'b1;
    for (int r = 0; r < 8; r++) begin
      delays_nominal();
      start_run((r % 2) ? 500.9 : 30.9, 10.0 * rnd(), 1 + r, 37.0);
      run_windows(4 + 12);
      stop_run();
    end
    case_on = 1'b0;
    report_d("runts_t0_start", 8 * 12, "[30.9 and 500.9 MHz, 1 ... 8 glitches of 20 ... 150 ps on t0]");

    // 4a. converter skew: t5 rises 0.2, 0.4, 0.6 ns before t0 falls (t0's fall late), at
    //     30 and 150 MHz (0.6 ns is under one step there); 20 ps (the tap-edge budget, 20% of
    //     a step at 1 GHz) at 1000 and 1500 MHz
    clear_case();
    case_on = 1'b1;
    for (int r = 0; r < 8; r++) begin
      real fr, sk;
      delays_nominal();
      for (int k = 0; k < 10; k++) begin dr[k] = 30.0; df[k] = 30.0; end
      case (r)
        0: begin fr = 30.9;   sk = 200.0; end
        1: begin fr = 30.9;   sk = 400.0; end
        2: begin fr = 30.9;   sk = 600.0; end
        3: begin fr = 150.9;  sk = 200.0; end
        4: begin fr = 150.9;  sk = 400.0; end
        5: begin fr = 150.9;  sk = 600.0; end
        6: begin fr = 1000.9; sk = 20.0;  end
        default: begin fr = 1500.9; sk = 20.0; end
      endcase
      df[0] = 30.0 + sk;
      start_run(fr, 10.0 * rnd(), 0, 37.0);
      run_windows(4 + 16);
      stop_run();
    end
    case_on = 1'b0;
    report_d("skew_t5_leads_t0_fall", 8 * 16, "[t5 leads t0's fall by 0.2/0.4/0.6 ns at 30.9 and 150.9 MHz, by 20 ps at 1000.9 and 1500.9 MHz]");

    // 4b. rise/fall asymmetry: every converter rises in 40 ps and falls in 100 ps, with a
    //     +-10 ps spread per converter, at 200, 500 and 1000 MHz
    clear_case();
    case_on = 1'b1;
    for (int r = 0; r < 3; r++) begin
      for (int k = 0; k < 10; k++) begin
        dr[k] = 40.0 + 20.0 * (rnd() - 0.5);
        df[k] = 100.0 + 20.0 * (rnd() - 0.5);
      end
      start_run((r == 0) ? 200.9 : (r == 1) ? 500.9 : 1000.9, 10.0 * rnd(), 0, 37.0);
      run_windows(4 + 24);
      stop_run();
    end
    case_on = 1'b0;
    report_d("rise_fall_asymmetry", 3 * 24, "[rise 40 ps, fall 100 ps, +-10 ps per converter: 0.6 ... 0.8 step at 1000.9 MHz, beyond the 20% tap-edge budget; also 200.9, 500.9 MHz]");

    // 4c. the same within the tap-edge budget (spread <= 20% of a step): rise 40 ps, fall
    //     40 ps + 20% of a step, +-2.5% of a step per converter, at 1000 and 1500 MHz
    clear_case();
    case_on = 1'b1;
    for (int r = 0; r < 2; r++) begin
      real fr, st;
      fr = (r == 0) ? 1000.9 : 1500.9;
      st = 1.0e5 / fr;                         // one step, ps
      for (int k = 0; k < 10; k++) begin
        dr[k] = 40.0 + 0.05 * st * (rnd() - 0.5);
        df[k] = 40.0 + 0.2 * st + 0.05 * st * (rnd() - 0.5);
      end
      start_run(fr, 10.0 * rnd(), 0, 37.0);
      run_windows(4 + 24);
      stop_run();
    end
    case_on = 1'b0;
    report_d("rise_fall_asymmetry_budget", 2 * 24, "[fall 20% of a step later than rise, +-2.5% per converter, 1000.9 and 1500.9 MHz]");

    // 5. every one of the 32 Johnson states as a start (manual t0), then the same 32 states
    //    forced into a running ring at 200 MHz: differences judged from 160 ns after each
    johnson_all_states();
    clear_case();
    delays_nominal();
    case_on = 1'b1;
    start_run(200.9, 10.0 * rnd(), 0, 37.0);
    run_windows(4);
    for (int s0 = 0; s0 < 32; s0++) begin
      @(posedge clk_s);
      #20000;
      fj = 5'(s0);
      force dut0.j = fj;
      force dut1.j = fj;
      force dut2.j = fj;
      #500;
      release dut0.j;
      release dut1.j;
      release dut2.j;
      t_skip_until = $realtime + 160000.0;
      run_windows(2);
    end
    run_windows(2);
    case_on = 1'b0;
    t_skip_until = 0.0;
    stop_run();
    report_d("johnson_forced_running", 32, "[200.9 MHz, each of the 32 states forced into j, windows opening 160 ns after skipped]");

    // 6. N = 10 r + ((s + 5) mod 10): P - P_true must be one constant (within a step) at every
    //    read, so that D over any span of windows is exact; windows of 6.4 and 9.4 periods
    //    (Johnson state crossing 5 and 0 inside windows) and of 200 periods
    clear_case();
    delays_nominal();
    case_on = 1'b1;
    nform_on = 1'b1;
    for (int i = 0; i < ND; i++) begin nf_off[i] = 0; nf_offpl[i] = 0; nf_reads[i] = 0; end
    for (int r = 0; r < 3; r++) begin
      start_run(f_of_a((r == 0) ? 63.6180339887 : (r == 1) ? 93.9 : 2003.6180339887), 10.0 * rnd(), 0, 37.0);
      run_windows(4 + 48);
      stop_run();
      nform_run_eval();
    end
    nform_on = 1'b0;
    case_on = 1'b0;
    for (int i = 0; i < ND; i++) begin
      int minc;
      bit ok;
      minc = nf_reads[i];
      for (int b = 0; b < 10; b++) if (scov[i][b] < minc) minc = scov[i][b];
      ok = (nf_off[i] == 0) && (n_bad[i] == 0) && (n_vbad[i] == 0) && (minc >= 2) && (nf_reads[i] >= 3 * 48);
      det = $sformatf("(%0d reads: P - P_true more than 1 step from the run's constant at %0d, the plan's 10 r + s would be at %0d; fewest reads in one Johnson state %0d; D off by more than 1 at %0d of %0d, %0d valid wrong)",
                      nf_reads[i], nf_off[i], nf_offpl[i], minc, n_bad[i], n_ok[i] + n_bad[i], n_vbad[i]);
      if (n_bad[i] != 0) det = {det, " first: ", first_bad[i]};
      verdict($sformatf("n_formula_tcq%0d", tcq_ps[i]), ok, det);
    end

    // 8. valid timing and en low
    valid_timing();

    // 7. reset: after en and four clk_s edges, no output bit X or Z (checked at every falling
    //    edge for the rest of the run, including every en cycle above)
    for (int i = 0; i < ND; i++) begin
      if (x_bad[i] == 0) det = $sformatf("(%0d reads of d_raw and valid, none X or Z)", x_reads[i]);
      else det = $sformatf("(%0d of %0d reads X or Z; first %s)", x_bad[i], x_reads[i], x_first[i]);
      verdict($sformatf("reset_no_x_tcq%0d", tcq_ps[i]), (x_bad[i] == 0) && (x_reads[i] > 100), det);
    end

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (misses == "") misses = "none";
    $display("misses: %s", misses);
    $finish;
  end
endmodule
