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
// the integral code at an end can't wind it up; y is 28 bits, so |y| < 2048 codes never wraps.
// Control: load = 1 loads s_init (preset, reset of the loop); else hold = 1 keeps s (acquisition gear,
// calibration, band search); else s takes the update above.
module dlf (
  input  logic               clk,      // REFB
  input  logic               rstn,     // asynchronous reset: s = 0
  input  logic               load,     // 1: s <= s_init
  input  logic               hold,     // 1: s keeps its value
  input  logic signed [23:0] s_init,   // preset integrator, 16 fraction bits
  input  logic signed [6:0]  e,        // phase error, TDC codes
  input  logic signed [1:0]  gb,       // give-back: the integral code's step this cycle
  input  logic [15:0]        a,        // P codes per TDC code, 12 fraction bits
  input  logic [15:0]        b,        // P codes per TDC code a cycle, 16 fraction bits
  input  logic [15:0]        kikp,     // one integral code in P codes, 12 fraction bits
  output logic signed [11:0] yi,       // rounded filter output, P codes
  output logic signed [23:0] s_q       // integrator state (for observation)
);
  localparam int FRAC = 16;
  localparam logic signed [27:0] SMAX_C = 28'sd2097152;    // +32 P codes
  localparam logic signed [27:0] SMIN_C = -28'sd2097152;   // -32 P codes

  logic signed [27:0] e_w, a_w, b_w, k_w, s_w, s1_raw, s1, y, s2_raw, y_half;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [27:0] s2;                 // within +-32 codes: the top bits are sign copies
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic signed [27:0] sat_s(input logic signed [27:0] v);
    if (v > SMAX_C)      return SMAX_C;
    else if (v < SMIN_C) return SMIN_C;
    else                 return v;
  endfunction

  always_comb begin
    e_w    = 28'(e);                       // sign-extended
    a_w    = $signed({8'd0, a, 4'd0});     // 12 to 16 fraction bits
    b_w    = $signed({12'd0, b});
    k_w    = $signed({8'd0, kikp, 4'd0});
    s_w    = 28'(s_q);
    s1_raw = s_w + b_w * e_w;
    s1     = sat_s(s1_raw);
    y      = a_w * e_w + s1;
    y_half = y + 28'sd32768;               // + 1/2 code
    yi     = 12'(y_half >>> FRAC);         // floor: |y| < 2048 codes fits 12 bits
    s2_raw = s1 - k_w * 28'(gb);
    s2     = sat_s(s2_raw);
  end

  always_ff @(posedge clk or negedge rstn)
    if (!rstn)     s_q <= '0;
    else if (load) s_q <= s_init;
    else if (!hold) s_q <= 24'(s2);
endmodule
