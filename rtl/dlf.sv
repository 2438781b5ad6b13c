// Digital loop filter, proportional-integral, on REFB's rising edge:
//   s1 = s + b*e          (integrator, saturated at +-S_LIM P codes)
//   y  = a*e + s1         (the proportional path sees the error of this cycle)
//   yi = floor(y + 1/2)   (rounded to the nearest P code, halves up; the only rounding)
//   s <= s1 - gb*KI_KP    (anti-windup give-back of the integral step taken this cycle, gb = -1, 0, +1)
// Fixed point: s, a, b and KI_KP carry FRAC = 12 fraction bits (at the defaults of rtl/logic.mk, a = 1.35
// is 5530/4096, b = 0.0169 is 69/4096, within 0.3 %, KI_KP = 7.04 is 28836/4096). e is an integer, so b*e
// and a*e are exact in that format.
// s is 20 bits (8 integer bits with the sign), held within +-S_LIM so that a long saturation with the
// integral code at an end can't wind it up; y is 24 bits, so |y| < 2048 codes never wraps.
// While run = 0 (reset), s loads s_init each edge: the preset, or 0.
module dlf #(
  parameter real A     = 1.35,    // proportional gain, P codes per TDC code
  parameter real B     = 0.0169,  // integral gain, P codes per TDC code per reference cycle
  parameter real KI_KP = 7.04,     // one integral code in P codes
  parameter real S_LIM = 32.0     // integrator limit in P codes
) (
  input  logic               clk,      // REFB
  input  logic               run,      // 0: load s_init
  input  logic signed [19:0] s_init,   // preset integrator, 12 fraction bits
  input  logic signed [6:0]  e,        // phase error, TDC codes
  input  logic signed [1:0]  gb,       // give-back: the integral code's step this cycle
  output logic signed [11:0] yi,       // rounded filter output, P codes
  output logic signed [19:0] s_q       // integrator state (for observation)
);
  localparam int FRAC   = 12;
  localparam int A_FX   = int'($rtoi(A * 4096.0 + 0.5));
  localparam int B_FX   = int'($rtoi(B * 4096.0 + 0.5));
  localparam int KI_FX  = int'($rtoi(KI_KP * 4096.0 + 0.5));
  localparam int SLIM_FX = int'($rtoi(S_LIM * 4096.0 + 0.5));

  localparam logic signed [23:0] A_C    = 24'(A_FX);
  localparam logic signed [23:0] B_C    = 24'(B_FX);
  localparam logic signed [23:0] KI_C   = 24'(KI_FX);
  localparam logic signed [23:0] SMAX_C = 24'(SLIM_FX);
  localparam logic signed [23:0] SMIN_C = -24'(SLIM_FX);

  logic signed [23:0] e_w, s_w, s1_raw, s1, y, s2_raw, y_half;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [23:0] s2;                 // within +-S_LIM: the top bits are sign copies
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic signed [23:0] sat_s(input logic signed [23:0] v);
    if (v > SMAX_C)      return SMAX_C;
    else if (v < SMIN_C) return SMIN_C;
    else                 return v;
  endfunction

  always_comb begin
    e_w    = 24'(e);                      // sign-extended
    s_w    = 24'(s_q);
    s1_raw = s_w + B_C * e_w;
    s1     = sat_s(s1_raw);
    y      = A_C * e_w + s1;
    y_half = y + 24'sd2048;               // + 1/2 code
    yi     = 12'(y_half >>> FRAC);        // floor: |y| < 2048 codes fits 12 bits
    s2_raw = s1 - KI_C * 24'(gb);
    s2     = sat_s(s2_raw);
  end

  always_ff @(posedge clk)
    if (!run) s_q <= s_init;
    else      s_q <= 20'(s2);
endmodule
