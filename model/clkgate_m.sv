// Clock gate: CLKOUT carries the DCO's whole pulses while EN is on, nothing while it is off (design review
// R27; the cell cells/clkgate.sch). EN passes two flops clocked by the DCO's rising edge, a latch
// transparent while the DCO is low holds the second flop's output through the high phase, and the gating
// stage passes the DCO while the latch holds 1:
//
//   F1[k] = EN(t_k),   F2[k] = F1[k-1]                 at the DCO's rising edge k (time t_k)
//   L     = F2 while DCO = 0, held while DCO = 1
//   CLKOUT = DCO and L
//
// so pulse k reaches CLKOUT if and only if EN was on at rising edge k - 2 (L at edge k is F2[k-1] =
// F1[k-2]): a change of EN at any instant opens or closes CLKOUT on a whole DCO period, after the two flops'
// latency (the first two rising edges after EN falls still pass; the third after EN rises is the first
// to pass). The flops and the latch start at 0 (the gate closed; in the cell, EN is 0 from the logic's
// reset, so two DCO periods flush any power-up state). The cell's delay from DCO to CLKOUT is constant
// and leaves CLKOUT's periods as the DCO's: it is not modelled.
//
// Assertion: every CLKOUT pulse is a whole DCO pulse (it rises at a DCO rising edge and falls at the next
// DCO falling edge).
`timescale 1ps / 1fs
module clkgate_m (
  input  logic dco,
  input  logic en,
  output logic clkout,
  output int   n_assert
);
  logic f1, f2, lat;
  real  t_dco_r, t_dco_f, t_out_r;

  function automatic void report(string what);
    n_assert++;
    if (n_assert <= 5) $display("model: clkgate: %s", what);
  endfunction

  initial begin
    f1 = 1'b0;
    f2 = 1'b0;
    lat = 1'b0;
    n_assert = 0;
    t_dco_r = -1.0;
    t_dco_f = -1.0;
    t_out_r = -1.0;
  end

  // the two flops
  always @(posedge dco) begin
    f2 <= f1;
    f1 <= en;
  end

  // the latch, transparent while the DCO is low
  always @(dco or f2) if (!dco) lat = f2;

  // the gating stage
  assign clkout = dco & lat;

  // whole pulses: each CLKOUT edge coincides with the DCO's edge of the same direction (both the same
  // time step), and a CLKOUT pulse falls with the DCO's falling edge that ends the pulse it rose with
  always @(posedge dco) t_dco_r = $realtime;
  always @(negedge dco) t_dco_f = $realtime;
  always @(posedge clkout) begin
    #0;
    t_out_r = $realtime;
    if (t_dco_r != $realtime || !dco)
      report($sformatf("CLKOUT rose at %.3f ns, not at a DCO rising edge (last %.3f ns)",
                       $realtime / 1000.0, t_dco_r / 1000.0));
  end
  always @(negedge clkout) begin
    #0;
    if (t_dco_f != $realtime || dco || t_out_r != t_dco_r)
      report($sformatf("CLKOUT fell at %.3f ns, not at the falling edge of its DCO pulse (DCO fell %.3f ns)",
                       $realtime / 1000.0, t_dco_f / 1000.0));
  end
endmodule
