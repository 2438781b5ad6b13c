// Reference buffer: REF_IN's edges reach REF after the fitted delay; REFB is REF_IN inverted after its
// own fitted delay (the logic's clock: its rising edge follows REF_IN's falling edge).
//
//   t(REF edge) = t(REF_IN edge) + t_refbuf_ps,   t(REFB edge) = t(REF_IN edge) + t_refb_ps,  REFB = not REF_IN
//
// Assertions: the delays lie within a quarter of a reference period; REF's duty is 50 +- 3 % in every
// cycle within 5 % of the reference period (a stopped, restarted or re-placed reference is not a cycle; a
// phase step of up to 200 ps keeps the duty within the bound).
`timescale 1ps / 1fs
module refbuf_m (
  input  logic ref_in,
  input  real  t_refbuf_ps,
  input  real  t_refb_ps,
  output logic ref_o,
  output logic refb,
  output int   n_assert          // assertion reports of this block
);
  import model_pkg::T_REF_PS;

  initial begin
    ref_o = 1'b0;
    refb = 1'b1;
    n_assert = 0;
  end

  // transport delay of each edge
  always @(ref_in) begin
    automatic logic level = ref_in;
    assert (t_refbuf_ps >= 0.0 && t_refbuf_ps < T_REF_PS / 4.0 && t_refb_ps >= 0.0 && t_refb_ps < T_REF_PS / 4.0)
      else begin
        n_assert++;
        if (n_assert <= 5) $display("model: refbuf: delays %.2f, %.2f ps outside 0 .. T_REF/4", t_refbuf_ps, t_refb_ps);
      end
    fork
      begin
        #(t_refbuf_ps);
        ref_o = level;
      end
      begin
        #(t_refb_ps);
        refb = ~level;
      end
    join_none
  end

  // duty of REF, cycle by cycle
  real t_r, t_f, t_r_prev;
  initial begin t_r = -1.0; t_f = -1.0; t_r_prev = -1.0; end
  always @(negedge ref_o) t_f = $realtime;
  always @(posedge ref_o) begin
    t_r_prev = t_r;
    t_r = $realtime;
    if (t_r_prev >= 0.0 && t_f > t_r_prev && t_r - t_r_prev > 0.95 * T_REF_PS && t_r - t_r_prev < 1.05 * T_REF_PS)
      assert ((t_f - t_r_prev) / (t_r - t_r_prev) > 0.47 && (t_f - t_r_prev) / (t_r - t_r_prev) < 0.53) else begin
        n_assert++;
        if (n_assert <= 5)
          $display("model: refbuf: REF duty %.1f %% at %.3f ns", 100.0 * (t_f - t_r_prev) / (t_r - t_r_prev),
                   $realtime / 1000.0);
      end
  end
endmodule
