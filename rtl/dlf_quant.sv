// The filter's quantizer from its two forms' pairs (rtl/dlf.sv): q = +1 where yi >= 15, -1 where
// yi <= -15. y = a e + sat(s + b e) = clamp(yu, yl, yh) (yu = s + (a + b) e; yh, yl = a e +- 32 codes,
// yl < yh), and for a test that holds from some y upward, clamp(x, lo, hi) passes it iff (x and hi pass)
// or lo does: so q needs no saturation test. yp = yi + 15 = floor(f / 2^16) with f = rs + ms (yu's pair
// u, yh's pair a; yp of yl is yp of yh - 64); q = +1 where yp >= 30, -1 where yp fails >= 1. Each test is
// the low half's carry choosing between the high halves' tests with and without it (|yp| < 1100: twelve
// bits hold yp - K). Kept as a block of its own: the filter and the sequencer each have a copy, so that
// the quantizer's fan-out, late in the cycle, is split between them.
(* keep_hierarchy *)
module dlf_quant (
  input  logic [27:0] us,            // yu + 1/2 + 15 codes = us + ul
  input  logic [27:0] ul,
  input  logic [27:0] as_,           // yh + 1/2 + 15 codes = as_ + al
  input  logic [27:0] al,
  output logic        qp,            // q = +1
  output logic        qm,            // q = -1
  output logic        cu,            // the low halves' carries (the limited code's bits use them)
  output logic        ca
);
  /* verilator lint_off UNUSEDSIGNAL */   // each test reads its slice of the pair and its sum's top bit
  function automatic logic ge_hi(input logic [27:0] r, input logic [27:0] m, input logic c16,
                                 input logic signed [11:0] kk);
    logic [11:0] s, c, z, u0, u1;
    z  = ~12'(kk);
    s  = r[27:16] ^ m[27:16] ^ z;
    c  = ((r[27:16] & m[27:16]) | (r[27:16] & z) | (m[27:16] & z)) << 1;
    u0 = s + c + 12'd1;                     // high halves - K
    u1 = s + c + 12'd2;                     // with the low half's carry
    return c16 ? !u1[11] : !u0[11];
  endfunction
  function automatic logic cy16(input logic [27:0] r, input logic [27:0] m);
    logic [16:0] t;
    t = {1'b0, r[15:0]} + {1'b0, m[15:0]};
    return t[16];
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */
  always_comb begin
    logic u30, u1, h30, h1, l30, l1;
    cu  = cy16(us, ul);
    ca  = cy16(as_, al);
    u30 = ge_hi(us, ul, cu, 12'sd30);
    u1  = ge_hi(us, ul, cu, 12'sd1);
    h30 = ge_hi(as_, al, ca, 12'sd30);
    h1  = ge_hi(as_, al, ca, 12'sd1);
    l30 = ge_hi(as_, al, ca, 12'sd94);
    l1  = ge_hi(as_, al, ca, 12'sd65);
    qp  = (u30 && h30) || l30;
    qm  = !((u1 && h1) || l1);
  end
endmodule
