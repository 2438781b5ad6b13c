// Divider: N = 16 + NSEL DCO periods a cycle. It counts the DCO's rising edges; on every N-th, DIV rises,
// and it falls on the next rising edge (high one DCO period, as the chain's first cell's modulus output).
// N is taken at each wrap, as the 2/3 chain loads its modulus at the end of a cycle.
//
//   DIV rising edge m at the DCO's rising edge number m * N (N at that cycle's start)
//
// The delay from the DCO's edge to DIVR (first cell plus retime) is all in retime_m: here DIV moves on the
// DCO's edge itself.
// Assertion: N within 16 .. 31 (the chain's reach).
`timescale 1ps / 1fs
module div_m (
  input  logic       dco,
  input  logic [3:0] nsel,
  output logic       div,
  output int         n_assert
);
  int cnt;           // rising edges since the last wrap
  int n;             // modulus of the cycle under way (0 before the first edge)

  initial begin
    div = 1'b0;
    cnt = 0;
    n = 0;
    n_assert = 0;
  end

  always @(posedge dco) begin
    if (n == 0) n = 16 + int'(nsel);
    if (div) div = 1'b0;
    cnt++;
    if (cnt >= n) begin
      cnt = 0;
      div = 1'b1;
      n = 16 + int'(nsel);
      assert (n >= 16 && n <= 31) else begin
        n_assert++;
        if (n_assert <= 5) $display("model: div: N = %0d", n);
      end
    end
  end
endmodule
