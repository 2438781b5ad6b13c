// The carry out of a + b + cin (W bits), for the logic's late tests (docs/design-notes.md, the logic's
// timing): a tree of generate (a & b) and transmit (a | b) pairs, log2 W levels, and no exclusive-or, so
// that the flow's adder extraction, which turns exclusive-or and majority pairs into its full- and
// half-adder cells and their ripple, leaves it a tree.
module carry_out #(
  parameter int W = 16
) (
  input  logic [W-1:0] a,
  input  logic [W-1:0] b,
  input  logic         cin,
  output logic         co
);
  localparam int N = 1 << $clog2(W + 1);   // leaves: cin and W bit pairs, padded with transmit-only ones
  logic [N-1:0] g, t;
  always_comb begin
    g = '0;
    t = '1;
    g[0] = cin;
    t[0] = 1'b0;
    for (int k = 0; k < W; k++) begin
      g[k + 1] = a[k] & b[k];
      t[k + 1] = a[k] | b[k];
    end
    for (int l = 0; l < $clog2(N); l++)
      for (int k = 0; k < N; k++)
        if (k % (2 << l) == 0 && k + (1 << l) < N) begin
          g[k] = g[k + (1 << l)] | (t[k + (1 << l)] & g[k]);
          t[k] = t[k + (1 << l)] & t[k];
        end
    co = g[0];
  end
endmodule
