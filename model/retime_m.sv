// Retime: DIVR is DIV, each edge delayed by t_divr_ps, the fitted time from the DCO's edge to DIVR's (the
// divider's first cell plus the flop that samples DIV on the DCO's delayed falling edge).
//
//   t(DIVR edge) = t(DIV edge) + t_divr_ps
//
// Assertion: the delay is positive and shorter than the shortest divider cycle at the DCO now (16 periods).
`timescale 1ps / 1fs
module retime_m (
  input  logic div,
  input  real  t_divr_ps,
  input  real  f_ghz,            // the DCO's frequency now, for the assertion
  output logic divr,
  output int   n_assert
);
  initial begin
    divr = 1'b0;
    n_assert = 0;
  end

  always @(div) begin
    automatic logic level = div;
    assert (t_divr_ps > 0.0 && (f_ghz <= 0.0 || t_divr_ps < 16.0 * 1000.0 / f_ghz)) else begin
      n_assert++;
      if (n_assert <= 5) $display("model: retime: delay %.2f ps at %.3f GHz", t_divr_ps, f_ghz);
    end
    fork
      begin
        #(t_divr_ps);
        divr = level;
      end
    join_none
  end
endmodule
