// Dual-path control, the technique of this design: the limiter on the proportional path and the
// three-level quantizer on the integral path share the boundary +-15 (design review R4).
//   P  = clamp(yi, -15, +15) + 15        (0..30 on five bits: never 31, never wrapping)
//   q  = +1 where yi >= 15, -1 where yi <= -15, else 0
//   I <= clamp(I + q, 0, 127)            (7-bit integral code)
//   gb = the step I actually took (q, or 0 where I is clamped): the filter gives back gb * KI_KP
// Registered on REFB's rising edge. The sequencer chooses what the codes do (mode):
//   HOLD    both codes keep their values
//   LOAD    P <= p_ld, I <= i_ld (preset, band search, acquisition gear, calibration)
//   FILTER  the update above; I also moves by i_adj (the band hand-over's step, 0 otherwise), in the
//           same edge and without give-back: the integrator keeps the frequency.
// i_nxt is I + gb, the integral code this update leaves before any hand-over, for the sequencer's
// hand-over test.
module dualpath (
  input  logic               clk,      // REFB
  input  logic               rstn,     // asynchronous reset: mid-scale
  input  logic [1:0]         mode,     // 0 HOLD, 1 LOAD, 2 FILTER
  input  logic [4:0]         p_ld,     // P to load (0..30)
  input  logic [6:0]         i_ld,     // I to load
  input  logic signed [7:0]  i_adj,    // hand-over step of I in FILTER mode
  input  logic signed [11:0] yi,       // rounded filter output, P codes
  output logic [4:0]         p_q,      // proportional code
  output logic [6:0]         i_q,      // integral code
  output logic signed [1:0]  q,        // quantizer output this cycle
  output logic signed [1:0]  gb,       // integral step taken this cycle
  output logic [6:0]         i_nxt     // I + gb
);
  localparam logic [1:0] M_LOAD = 2'd1, M_FILTER = 2'd2;   // 0 (and 3): HOLD

  logic signed [11:0] y_lim;
  logic [7:0]         i_sum;           // I + q with room for -1 and 128
  logic signed [8:0]  i_ho;            // I + gb + i_adj

  always_comb begin
    if (yi >= 12'sd15)       q = 2'sd1;
    else if (yi <= -12'sd15) q = -2'sd1;
    else                     q = 2'sd0;

    if (yi > 12'sd15)        y_lim = 12'sd15;
    else if (yi < -12'sd15)  y_lim = -12'sd15;
    else                     y_lim = yi;

    i_sum = {1'b0, i_q} + {{6{q[1]}}, q};
    if (i_sum[7])             gb = 2'sd0;           // I = 0 and q = -1: clamped
    else if (i_sum == 8'd128) gb = 2'sd0;           // I = 127 and q = +1: clamped
    else                      gb = q;
    i_nxt = i_q + 7'({{5{gb[1]}}, gb});

    i_ho = $signed({2'b00, i_nxt}) + 9'(i_adj);
    if (i_ho < 9'sd0)        i_ho = 9'sd0;
    else if (i_ho > 9'sd127) i_ho = 9'sd127;
  end

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      p_q <= 5'd15;
      i_q <= 7'd64;
    end else begin
      case (mode)
        M_LOAD: begin
          p_q <= p_ld;
          i_q <= i_ld;
        end
        M_FILTER: begin
          p_q <= 5'(y_lim + 12'sd15);
          i_q <= 7'(i_ho);
        end
        default: ;
      endcase
    end
endmodule
