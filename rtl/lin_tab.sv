// The tables of a linear form of the phase error's code, f = k0 + k1 + x c, for rtl/lin_sel.sv: with
// c = 8 h + l (h = 0..4, l = 0..14: the halves' parts added, rtl/tdc_decode.sv), f = r[h] + m[l],
// r[h] = k0 + k1 + 8 x h, m[l] = x l. All
// from registers (k0 the later of the two: each r[h] is one adder after it), modulo 2^KW; callers size
// KW so that the form's value fits.
module lin_tab #(
  parameter int KW = 28,             // width of k0, k1 and the tables
  parameter int XW = 21              // width of x (unsigned)
) (
  input  logic [KW-1:0]        k0,
  input  logic [KW-1:0]        k1,
  input  logic [XW-1:0]        x,
  output logic [4:0][KW-1:0]   r,    // k0 + k1 + 8 x h
  output logic [14:0][KW-1:0]  m     // x l
);
  logic [KW-1:0] xw;
  always_comb begin
    xw   = KW'(x);
    r[0] = k0 + k1;
    r[1] = k0 + k1 + (xw << 3);
    r[2] = k0 + k1 + (xw << 4);
    r[3] = k0 + k1 + (xw << 4) + (xw << 3);
    r[4] = k0 + k1 + (xw << 5);
    m[0]  = '0;
    m[1]  = xw;
    m[2]  = xw << 1;
    m[3]  = xw + (xw << 1);
    m[4]  = xw << 2;
    m[5]  = xw + (xw << 2);
    m[6]  = (xw << 2) + (xw << 1);
    m[7]  = (xw << 3) - xw;
    m[8]  = xw << 3;
    m[9]  = (xw << 3) + xw;
    m[10] = (xw << 3) + (xw << 1);
    m[11] = (xw << 3) + (xw << 1) + xw;
    m[12] = (xw << 3) + (xw << 2);
    m[13] = (xw << 4) - (xw << 1) - xw;
    m[14] = (xw << 4) - (xw << 1);
  end
endmodule
