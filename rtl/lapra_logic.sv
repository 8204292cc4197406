// lapra_logic: LAPRA's digital side. Counts the ring in tap steps (pi/5) and gives, each
// 200 ns window of clk_s, the phase advance D = P(k) - P(k-1) on d_raw, registered on clk_s
// falling, with valid. Trim (code, gain, offset) is not in this revision.
//
// Counting (all ring-clocked, one chain with shadows; design review F1):
//   j   5-bit self-correcting Johnson divide-by-10 on t0 rising, states 0..9 =
//       00000 00001 00011 00111 01111 11111 11110 11100 11000 10000.
//   r   RBITS-bit ripple counter, steps on j[4] rising (j enters state 5).
//   sj  j taken on t0 falling (not t5 rising: t5 comes from another converter and may lead
//       t0's fall, which would move sj while the sampled t0 still selects it).
//   sr  r taken on j[4] falling (j enters state 0), five ring periods after r stepped.
//   The chain sits in asynchronous reset while en is low and is released by en taken into
//   the t0 domain (three t0 rising edges), after the kick and any runt edges (F8).
// Reading (clk_s rising, one register bank: tap, j, sj, r, sr, en):
//   t0 = 1: s = sj + 1 (mod 10), else s = j.   s in 5..7: rr = sr + 1, else rr = r.
//   N = 10 rr + ((s + 5) mod 10) advances by exactly one per ring period (offset of five,
//   cancels in D); 10 rr + s would read ten periods high in states 5..9, where r has stepped.
//   m = t0 ? popcount(t1..t4) : 5 + popcount(t6..t9)  (thermometer, one bubble tolerated).
//   P = 10 N + m (mod SPAN);  D = (P - P_prev) mod SPAN, SPAN = 100 x 2^RBITS.
// Output (clk_s falling, 100 ns for a metastable capture to resolve): d_raw = D; valid is
// high from the fourth difference after the bank first captures en = 1 (F6); en low clears
// the chain at once and valid at the next falling edge after the bank captures it.
//
// TCQ_PS is simulation only: clock-to-Q of the ring-clocked flops in ps (about 300 tt,
// 700 slow Liberty), so a bench can see the shadow and ripple margins. Synthesis (which
// defines SYNTHESIS) sees no delay.
`timescale 1ps/1ps

`ifdef SYNTHESIS
  `define LAPRA_CQ
`else
  `define LAPRA_CQ #(TCQ_PS)
`endif

module lapra_logic #(
  parameter int RBITS  = 5,   // count span 100 x 2^RBITS steps: 3200 > 3000 at 1.5 GHz (F10)
  parameter int TCQ_PS = 0    // simulation only: ring-clocked clock-to-Q, ps
) (
  input  logic [9:0]  tap,    // t0..t9, tap k rises k x 36 degrees after t0
  input  logic        clk_s,  // 5 MHz sample clock, windows between rising edges
  input  logic        en,     // from the host; asynchronous to the ring
  output logic [11:0] d_raw,  // phase advance over the last window, tap steps
  output logic        valid
);
  localparam int SPAN = 100 << RBITS;
  localparam int PW   = $clog2(SPAN);

  if (PW > 12) begin : g_span_check
    $error("lapra_logic: SPAN = 100 x 2^RBITS must fit d_raw[11:0] (RBITS <= 5)");
  end

  wire t0 = tap[0];

  // ---------------- en into the t0 domain: chain reset ----------------
  logic [2:0] en_t0;          // 2 flops for metastability, 1 more so runts at start pass
  always_ff @(posedge t0 or negedge en)
    if (!en) en_t0 <= `LAPRA_CQ 3'b000;
    else     en_t0 <= `LAPRA_CQ {en_t0[1:0], 1'b1};
  wire run_n = en_t0[2];      // chain reset, active low

  // ---------------- J: self-correcting Johnson divide-by-10 on t0 rising ----------------
  // Plain Johnson: j <= {j[3:0], ~j[4]}. Bits 2 and 4 take the majority of their shift
  // input, its predecessor and themselves: unchanged on the ten legal states, and every
  // one of the 32 states joins the legal cycle within three clocks (one gate per bit).
  logic [4:0] j;
  function automatic logic maj3(input logic a, b, c);
    return (a & b) | (b & c) | (a & c);
  endfunction
  wire [4:0] j_next = {maj3(j[2], j[3], j[4]), j[2], maj3(j[0], j[1], j[2]), j[0], ~j[4]};
  always_ff @(posedge t0 or negedge run_n)
    if (!run_n) j <= `LAPRA_CQ 5'b00000;
    else        j <= `LAPRA_CQ j_next;

  // SJ: J on t0 falling. Reset to state 9 so that s = sj + 1 = 0 = j also holds before
  // the first falling edge after release.
  logic [4:0] sj;
  always_ff @(negedge t0 or negedge run_n)
    if (!run_n) sj <= `LAPRA_CQ 5'b10000;
    else        sj <= `LAPRA_CQ j;

  // ---------------- R: ripple counter on j[4] rising ----------------
  logic [RBITS-1:0] r;
  always_ff @(posedge j[4] or negedge run_n)
    if (!run_n) r[0] <= `LAPRA_CQ 1'b0;
    else        r[0] <= `LAPRA_CQ ~r[0];
  for (genvar i = 1; i < RBITS; i++) begin : g_ripple
    always_ff @(negedge r[i-1] or negedge run_n)
      if (!run_n) r[i] <= `LAPRA_CQ 1'b0;
      else        r[i] <= `LAPRA_CQ ~r[i];
  end

  // SR: R when J enters state 0 (j[4] falling).
  logic [RBITS-1:0] sr;
  always_ff @(negedge j[4] or negedge run_n)
    if (!run_n) sr <= `LAPRA_CQ '0;
    else        sr <= `LAPRA_CQ r;

  // ---------------- capture bank on clk_s rising ----------------
  logic [9:0]       tap_c;
  logic [4:0]       j_c, sj_c;
  logic [RBITS-1:0] r_c, sr_c;
  logic             en_c;
  logic [PW-1:0]    p_cur, p_prev;

  always_ff @(posedge clk_s) begin
    tap_c  <= tap;
    j_c    <= j;
    sj_c   <= sj;
    r_c    <= r;
    sr_c   <= sr;
    en_c   <= en;
    p_prev <= p_cur;          // the previous capture, kept as its position
  end

  // ---------------- decode (combinational from the bank) ----------------
  // Johnson state: popcount on the lower half (0..4), 10 - popcount on the upper half
  // (5..9); every code, legal or not, gives 0..9.
  function automatic logic [3:0] jstate(input logic [4:0] v);
    logic [2:0] pc;
    pc = 3'(v[0]) + 3'(v[1]) + 3'(v[2]) + 3'(v[3]) + 3'(v[4]);
    return v[4] ? 4'(4'd10 - 4'(pc)) : 4'(pc);
  endfunction

  wire       t0_c  = tap_c[0];
  wire [3:0] js    = jstate(j_c);
  wire [3:0] sjs   = jstate(sj_c);
  wire [3:0] s     = t0_c ? ((sjs == 4'd9) ? 4'd0 : sjs + 4'd1) : js;
  wire       late  = (s >= 4'd5) && (s <= 4'd7);            // r may be rippling
  wire [RBITS-1:0] rr = late ? sr_c + 1'b1 : r_c;
  wire [3:0] s5    = (s >= 4'd5) ? s - 4'd5 : s + 4'd5;     // (s + 5) mod 10

  wire [2:0] pc_lo = 3'(tap_c[1]) + 3'(tap_c[2]) + 3'(tap_c[3]) + 3'(tap_c[4]);
  wire [2:0] pc_hi = 3'(tap_c[6]) + 3'(tap_c[7]) + 3'(tap_c[8]) + 3'(tap_c[9]);
  wire [3:0] m     = t0_c ? 4'(pc_lo) : 4'd5 + 4'(pc_hi);

  // P = 10 N + m = 100 rr + 10 ((s + 5) mod 10) + m, below SPAN by construction.
  assign p_cur = PW'(100 * rr) + PW'(10 * s5) + PW'(m);

  wire [PW:0]   diff = {1'b0, p_cur} - {1'b0, p_prev};
  wire [PW-1:0] d    = diff[PW] ? PW'(diff + (PW+1)'(SPAN)) : diff[PW-1:0];

  // ---------------- output on clk_s falling ----------------
  logic [2:0] en_h;           // en as captured at the three previous rising edges
  always_ff @(negedge clk_s) begin
    d_raw <= 12'(d);
    en_h  <= {en_h[1:0], en_c};
    valid <= en_c & (&en_h);
  end
endmodule

`undef LAPRA_CQ
