// DIVR edge counter for band search: an 8-bit Gray counter clocked by DIVR, read across to REFB through
// two flops and decoded to binary there. A Gray count changes one bit an edge, so a flop that samples it
// while it changes reads the old or the new count, never a mix (design review R10); the second flop gives
// a flop caught changing a full cycle to settle. The count read at REFB edge j is the count at edge j - 2:
// band search times its windows with that delay. Eight bits hold a window of 128 reference cycles with
// the DCO up to twice its target frequency; the difference of two reads is taken modulo 256.
module div_count (
  input  logic       clk,    // REFB
  input  logic       divr,   // retimed divider output
  input  logic       rstn,   // asynchronous reset
  output logic [7:0] cnt     // DIVR rising edges, modulo 256, as of two REFB edges ago
);
  logic [7:0] g, g_nxt, s1, s2;

  always_comb begin
    logic [7:0] bin;
    for (int k = 0; k < 8; k++) bin[k] = ^(g >> k);     // Gray to binary
    bin   = bin + 8'd1;
    g_nxt = bin ^ (bin >> 1);
  end

  always_ff @(posedge divr or negedge rstn)
    if (!rstn) g <= '0;
    else       g <= g_nxt;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) {s2, s1} <= '0;
    else       {s2, s1} <= {s1, g};

  always_comb
    for (int k = 0; k < 8; k++) cnt[k] = ^(s2 >> k);     // Gray to binary
endmodule
