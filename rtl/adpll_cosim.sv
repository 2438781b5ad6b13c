// Co-simulation top for ngspice's d_cosim (Verilator, built by vlnggen): one input vector and one
// output vector, since vlnggen orders ports its own way. d_cosim numbers a vector's bits from its
// most significant end: the first input node is din[73], the first output node dout[32].
module adpll_cosim #(
  parameter real A     = 1.35,
  parameter real B     = 0.0169,
  parameter real KI_KP = 7.04
) (
  input  logic [73:0] din,
  output logic [32:0] dout
);
  logic [5:0]        band;
  logic [6:0]        icode;
  logic [4:0]        pcode;
  logic [3:0]        nsel_q;
  logic              cal, sat;
  logic signed [6:0] e;
  logic signed [1:0] q;

  adpll_core #(.A(A), .B(B), .KI_KP(KI_KP)) u_core (
    .refb     (din[0]),
    .divr     (din[1]),
    .rstn     (din[2]),
    .preset   (din[3]),
    .q_tdc    (din[35:4]),
    .band_pre (din[41:36]),
    .i_pre    (din[48:42]),
    .p_pre    (din[53:49]),
    .s_pre    (din[69:54]),
    .nsel     (din[73:70]),
    .band     (band),
    .icode    (icode),
    .pcode    (pcode),
    .nsel_q   (nsel_q),
    .cal      (cal),
    .e_q      (e),
    .q_q      (q),
    .sat_q    (sat));

  assign dout = {sat, q, e, cal, nsel_q, pcode, icode, band};
endmodule
