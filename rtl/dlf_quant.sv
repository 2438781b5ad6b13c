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
  // yp >= K for the pair (r, m): yp - K = r_H + m_H + c16 - K (high halves, twelve bits); one carry-save row
  // with -K and the carry out of the rest (rtl/carry_out.sv), the low half's carry c16 as its carry in
  localparam int NT = 6;
  function automatic logic signed [11:0] ks(input int t);   // u30, u1 (yu); h30, h1, l30, l1 (yh; yl = yh - 64)
    case (t)
      0, 2:    return 12'sd30;
      1, 3:    return 12'sd1;
      4:       return 12'sd94;
      default: return 12'sd65;
    endcase
  endfunction
  logic [NT-1:0] ge;
  carry_out #(.W(16)) u_cu (.a(us[15:0]), .b(ul[15:0]), .cin(1'b0), .co(cu));
  carry_out #(.W(16)) u_ca (.a(as_[15:0]), .b(al[15:0]), .cin(1'b0), .co(ca));
  for (genvar t = 0; t < NT; t++) begin : g_t
    logic [11:0] r, m, z, s, c;
    logic        cy, c16;
    always_comb begin
      r   = (t < 2) ? us[27:16] : as_[27:16];
      m   = (t < 2) ? ul[27:16] : al[27:16];
      c16 = (t < 2) ? cu : ca;
      z   = 12'(-ks(t));
      s   = r ^ m ^ z;
      c   = ((r & m) | (r & z) | (m & z)) << 1;
    end
    carry_out #(.W(11)) u_c (.a(s[10:0]), .b(c[10:0]), .cin(c16), .co(cy));
    assign ge[t] = !(s[11] ^ c[11] ^ cy);
  end
  always_comb begin
    qp = (ge[0] && ge[2]) || ge[4];
    qm = !((ge[1] && ge[3]) || ge[5]);
  end
endmodule
