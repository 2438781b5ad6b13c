// Digital loop filter, proportional-integral, on REFB's rising edge:
//   s1 = s + b*e          (integrator, saturated at +-32 P codes)
//   y  = a*e + s1         (the proportional path sees the error of this cycle)
//   yi = floor(y + 1/2)   (rounded to the nearest P code, halves up; the only rounding)
//   s <= s1 - gb*KI_KP    (anti-windup give-back of the integral step taken this cycle, gb = -1, 0, +1)
// The gains are inputs, from the registers or from the calibration (rtl/regs.sv, rtl/cal.sv), in the
// registers' formats: a with 12 fraction bits, b with 16, KI_KP with 12. The defaults are the registers'
// reset values, set for a loop gain G = 0.10 (design review R1) from the tt operating codes (design review
// R16): kp = 0.904 MHz, ki = 6.37 MHz at band 47, I = 67 (the loop bench's own DCO sweep at tt,
// schematic) and the TDC step D = 7.52 ps (tdc bench, tt, schematic):
//   a = G D f^2 / (N kp) = 1.35 (f = 6.5 GHz, N = 26),  b = a G / 8 = 0.0169,  KI_KP = ki / kp = 7.04,
// that is a = 5530/4096, b = 1108/65536 and KI_KP = 28836/4096. Calibration replaces them at run time.
// Fixed point: s and y carry 16 fraction bits (b's format); a and KI_KP are shifted up by 4 bits. e is an
// integer, so b*e and a*e are exact. s is 24 bits, held within +-32 P codes so that a long saturation with
// the integral code at an end can't wind it up; y stays below 2^26 in magnitude, so nothing here wraps.
// Control: load = 1 loads s_init (preset, reset of the loop); else hold = 1 keeps s (acquisition gear,
// calibration, band search); else s takes the update above.
//
// Timing (the logic's timing, docs/design-notes.md): the error arrives as its code c = e + 16 (0..32, one-hot
// in parts: rtl/lin_sel.sv) half a period before the edge, so the filter is written for that half
// period, with the same results:
//  - What only feeds the next cycle is taken off the path: the registers hold s1 and the give-back term
//    kgb = gb*KI_KP (gb's select of +-KI_KP or 0), and s = sat(s1 - kgb) is formed after the edge, where
//    it has until the next word arrives. A load keeps s_init itself (raw = 1: s_init may lie beyond
//    +-32 codes and is not saturated, as before); hold keeps all three, so s keeps its value.
//  - y = a*e + sat(s + b*e) is taken in its three cases side by side and chosen late: unsaturated
//    y = s + (a+b)*e, saturated y = a*e +- 32 codes. Each is a linear form of c whose constant (16 times
//    the gain moved in from e = c - 16, and the rounding's 1/2 and the limiter's 15 codes) comes from
//    the registers (rtl/lin_tab.sv), and c selects a pair whose sum it is (rtl/lin_sel.sv).
//  - yi + 15 = floor(y + 1/2 + 15) is the sum's bits 27:16, so the quantizer's tests are yi + 15 >= 30
//    and <= 0, and the limited code yi + 15 is its bits 4:0 where neither holds. The two saturated cases
//    differ by 2^22 in y (64 codes): one sum serves both.
module dlf (
  input  logic               clk,      // REFB
  input  logic               rstn,     // asynchronous reset: s = 0
  input  logic               load,     // 1: s <= s_init
  input  logic               hold,     // 1: s keeps its value
  input  logic signed [23:0] s_init,   // preset integrator, 16 fraction bits
  input  logic [2:0]         ha,       // phase error as the code c = e + 16, the word's (rtl/tdc_decode.sv)
  input  logic [7:0]         la,
  input  logic [2:0]         hb,
  input  logic [7:0]         lb,
  input  logic               frc,      // the reading is forced to an end, c = 32 (frc_hi) or 0
  input  logic               frc_hi,
  input  logic [6:0]         i_q,      // the integral code: gb = q except at the end q points to
  input  logic [15:0]        a,        // P codes per TDC code, 12 fraction bits
  input  logic [15:0]        b,        // P codes per TDC code a cycle, 16 fraction bits
  input  logic [20:0]        ab,       // a + b, 16 fraction bits (rtl/adpll_logic.sv registers it)
  input  logic [15:0]        kikp,     // one integral code in P codes, 12 fraction bits
  output logic signed [1:0]  q,        // quantizer: +1 where yi >= 15, -1 where yi <= -15, else 0
  output logic               qp,       // q = +1, q = -1: a copy of the tests for the sequencer (fan-out)
  output logic               qm,
  output logic               qp_dp,    // and one for the dual path
  output logic               qm_dp,
  output logic [4:0]         p_f,      // limited code clamp(yi, -15, 15) + 15
  output logic signed [11:0] yi,       // rounded filter output, P codes (observation)
  (* keep *)                           // kept by synthesis: the benches read it in gate-level runs
  output logic signed [23:0] s_q       // integrator state (formed from the registers below)
);
  localparam logic signed [27:0] SMAX_C = 28'sd2097152;    // +32 P codes
  localparam logic signed [27:0] SMIN_C = -28'sd2097152;   // -32 P codes
  localparam logic signed [27:0] HALF15 = 28'sd1015808;    // 1/2 + 15 codes

  // ---- the integrator: s = sat(s1 - kgb), from last edge's registers ----
  // The registers hold the pair whose sum was s + b e (gr, gm), its saturation flags, and kgb; s1 is
  // the saturated sum. A load puts s_init in gr with the rest 0 and raw = 1: s = s_init, unsaturated.
  // s is kept as operands (sa + sb - sk), saturated by choosing them: the forms' tables take it as a
  // carry-save pair, so that each table value is one adder after the registers, not three.
  logic signed [27:0] gr;
  logic [19:0]        gm;          // b l < 2^20 (l = 0..14: rtl/lin_sel.sv)
  logic               ghr, glr;    // s + b e was above +32, below -32 codes
  logic signed [20:0] kgbr;
  logic               rawr;
  logic [27:0]        sa, sb, sk;  // s = sa + sb - sk
  always_comb begin
    logic [27:0] a0, b0, k0;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [27:0] t_hi, t_lo;                               // signs read
    /* verilator lint_on UNUSEDSIGNAL */
    logic        c_hi, c_lo;
    a0   = ghr ? SMAX_C : glr ? SMIN_C : gr;               // s1 - kgb = a0 + b0 - k0
    b0   = (ghr || glr) ? 28'd0 : {8'd0, gm};
    k0   = 28'(kgbr);
    t_hi = SMAX_C - a0 - b0 + k0;                          // < 0: above +32 codes
    t_lo = a0 + b0 - k0 - SMIN_C;                          // < 0: below -32 codes
    c_hi = !rawr && t_hi[27];
    c_lo = !rawr && t_lo[27];
    sa   = c_hi ? SMAX_C : c_lo ? SMIN_C : a0;
    sb   = (c_hi || c_lo) ? 28'd0 : b0;
    sk   = (c_hi || c_lo) ? 28'd0 : k0;
    s_q  = 24'(sa + sb - sk);
  end

  // ---- the three forms of c: s + b e, and y + 1/2 + 15 codes unsaturated and at +32 codes ----
  logic [19:0]        aw;          // a, 16 fraction bits
  logic [20:0]        abw;         // a + b
  logic [27:0]        c_g, c_u, c_a, gk0, gk1, uk0, uk1;
  function automatic logic [55:0] csa(input logic [27:0] x, input logic [27:0] y, input logic [27:0] z);
    return {((x & y) | (x & z) | (y & z)) << 1, x ^ y ^ z};   // {carry, sum}: carry + sum = x + y + z
  endfunction
  always_comb begin
    logic [55:0] t;
    aw  = {a, 4'd0};
    abw = ab;
    c_g = 28'd1 - {8'd0, b, 4'd0};                           // - 16 b (+1: sk's complement)
    c_u = HALF15 + 28'd1 - {3'd0, abw, 4'd0};                // - 16 (a + b) + 1/2 + 15
    c_a = SMAX_C + HALF15 - {4'd0, aw, 4'd0};                // 32 - 16 a + 1/2 + 15
    // s + c_x = sa + sb + ~sk + (c_x + 1), as a carry-save pair
    t   = csa(sa, sb, ~sk);
    {gk1, gk0} = csa(t[27:0], t[55:28], c_g);
    {uk1, uk0} = csa(t[27:0], t[55:28], c_u);
  end
  logic [4:0][27:0] gr_t, ur_t, ar_t;
  logic [14:0][27:0] gm_t, um_t, am_t;
  lin_tab #(.KW(28), .XW(21)) u_gt (.k0(gk0), .k1(gk1), .x({5'd0, b}),  .r(gr_t), .m(gm_t));
  lin_tab #(.KW(28), .XW(21)) u_ut (.k0(uk0), .k1(uk1), .x(abw),        .r(ur_t), .m(um_t));
  lin_tab #(.KW(28), .XW(21)) u_at (.k0('0),  .k1(c_a), .x({1'b0, aw}), .r(ar_t), .m(am_t));
  logic [27:0] gs, gl, us, ul, as_, al;
  lin_sel #(.KW(28)) u_gs (.r(gr_t), .m(gm_t), .ha(ha), .la(la), .hb(hb), .lb(lb), .frc(frc), .frc_hi(frc_hi), .rs(gs), .ms(gl));
  lin_sel #(.KW(28)) u_us (.r(ur_t), .m(um_t), .ha(ha), .la(la), .hb(hb), .lb(lb), .frc(frc), .frc_hi(frc_hi), .rs(us), .ms(ul));
  lin_sel #(.KW(28)) u_as (.r(ar_t), .m(am_t), .ha(ha), .la(la), .hb(hb), .lb(lb), .frc(frc), .frc_hi(frc_hi), .rs(as_), .ms(al));

  // the saturation tests: signs of s + b e - (32 codes + 2^-16) and of s + b e + 32 codes, each one
  // carry-save row with the constant and the carry out of the rest (rtl/carry_out.sv)
  logic [1:0] sgn;
  for (genvar t = 0; t < 2; t++) begin : g_sat
    logic [27:0] z, sv, cv;
    logic        cy;
    always_comb begin
      z  = (t == 0) ? 28'(-(SMAX_C + 28'sd1)) : 28'(-SMIN_C);
      sv = gs ^ gl ^ z;
      cv = ((gs & gl) | (gs & z) | (gl & z)) << 1;
    end
    carry_out #(.W(27)) u_c (.a(sv[26:0]), .b(cv[26:0]), .cin(1'b0), .co(cy));
    assign sgn[t] = sv[27] ^ cv[27] ^ cy;
  end
  /* verilator lint_off UNUSEDSIGNAL */   // the limited code reads bits 20:16 of the pair
  function automatic logic [4:0] p5(input logic [27:0] r, input logic [27:0] m, input logic c16);
    return c16 ? r[20:16] + m[20:16] + 5'd1 : r[20:16] + m[20:16];
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- the quantizer (rtl/dlf_quant.sv; a second copy for the sequencer), the limiter, the saturation ----
  logic qp0, qm0, cu, ca;
  /* verilator lint_off UNUSEDSIGNAL */
  logic cu2, ca2, cu3, ca3;               // the copies' carries: the limited code reads the first's
  /* verilator lint_on UNUSEDSIGNAL */
  dlf_quant u_q  (.us(us), .ul(ul), .as_(as_), .al(al), .qp(qp0), .qm(qm0), .cu(cu), .ca(ca));
  dlf_quant u_q2 (.us(us), .ul(ul), .as_(as_), .al(al), .qp(qp), .qm(qm), .cu(cu2), .ca(ca2));
  dlf_quant u_q3 (.us(us), .ul(ul), .as_(as_), .al(al), .qp(qp_dp), .qm(qm_dp), .cu(cu3), .ca(ca3));
  logic               sat_hi, sat_lo;
  logic [4:0]         pu, ph;
  always_comb begin
    q      = qp0 ? 2'sd1 : qm0 ? -2'sd1 : 2'sd0;
    // s + b e above +32 codes (>= 32 codes + 2^-16), below -32 codes
    sat_hi = !sgn[0];
    sat_lo = sgn[1];
    pu     = p5(us, ul, cu);
    ph     = p5(as_, al, ca);
    if (q == 2'sd1)                p_f = 5'd30;
    else if (q == -2'sd1)          p_f = 5'd0;
    else if (sat_hi || sat_lo)     p_f = ph;                  // yl's low bits are yh's
    else                           p_f = pu;
  end

  // ---- observation: the rounded output (read by the benches, not by the logic) ----
  always_comb begin
    logic signed [27:0] fu, fa;
    fu = $signed(us + ul);
    fa = $signed(as_ + al);
    yi = (sat_hi ? 12'(fa >>> 16) : sat_lo ? 12'(fa >>> 16) - 12'sd64 : 12'(fu >>> 16)) - 12'sd15;
  end

  logic signed [20:0] kgb;
  always_comb
    kgb = (q == 2'sd1 && i_q != 7'd127) ? $signed({1'b0, kikp, 4'd0})
        : (q == -2'sd1 && i_q != 7'd0)  ? -$signed({1'b0, kikp, 4'd0}) : 21'sd0;   // gb KI_KP

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      gr   <= '0;
      gm   <= '0;
      ghr  <= 1'b0;
      glr  <= 1'b0;
      kgbr <= '0;
      rawr <= 1'b1;
    end else if (load) begin
      gr   <= 28'(s_init);
      gm   <= '0;
      ghr  <= 1'b0;
      glr  <= 1'b0;
      kgbr <= '0;
      rawr <= 1'b1;
    end else if (!hold) begin
      gr   <= gs;
      gm   <= gl[19:0];
      ghr  <= sat_hi;
      glr  <= sat_lo;
      kgbr <= kgb;
      rawr <= 1'b0;
    end
endmodule
