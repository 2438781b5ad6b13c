// Dual-path control, the technique of this design: the limiter on the proportional path and the
// three-level quantizer on the integral path share the boundary +-15 (design review R4).
//   P  = clamp(yi, -15, +15) + 15        (0..30 on five bits: never 31, never wrapping)
//   q  = +1 where yi >= 15, -1 where yi <= -15, else 0
//   I <= clamp(I + q, 0, 127)            (7-bit integral code)
//   gb = the step I actually took (q, or 0 where I is clamped): the filter gives back gb * KI_KP
// Registered on REFB's rising edge; while run = 0 (reset) P and I load their initial values.
module dualpath (
  input  logic               clk,      // REFB
  input  logic               run,      // 0: load the initial codes
  input  logic [4:0]         p_init,   // preset P (or mid-scale 15)
  input  logic [6:0]         i_init,   // preset I (or mid-scale 64)
  input  logic signed [11:0] yi,       // rounded filter output, P codes
  output logic [4:0]         p_q,      // proportional code
  output logic [6:0]         i_q,      // integral code
  output logic signed [1:0]  q,        // quantizer output this cycle
  output logic signed [1:0]  gb        // integral step taken this cycle
);
  logic signed [11:0] y_lim;
  logic [7:0]         i_sum;           // I + q with room for -1 and 128

  always_comb begin
    if (yi >= 12'sd15)       q = 2'sd1;
    else if (yi <= -12'sd15) q = -2'sd1;
    else                     q = 2'sd0;

    if (yi > 12'sd15)        y_lim = 12'sd15;
    else if (yi < -12'sd15)  y_lim = -12'sd15;
    else                     y_lim = yi;

    i_sum = {1'b0, i_q} + {{6{q[1]}}, q};
    if (i_sum[7])            gb = 2'sd0;            // I = 0 and q = -1: clamped
    else if (i_sum == 8'd128) gb = 2'sd0;           // I = 127 and q = +1: clamped
    else                     gb = q;
  end

  always_ff @(posedge clk)
    if (!run) begin
      p_q <= p_init;
      i_q <= i_init;
    end else begin
      p_q <= 5'(y_lim + 12'sd15);
      i_q <= i_q + 7'({{5{gb[1]}}, gb});
    end
endmodule
