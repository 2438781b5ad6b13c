// The phase error's code selects a linear form's pair (rs, ms) from its tables (rtl/lin_tab.sv): f = rs + ms.
// The code c = a + b comes as the halves' counts, one-hot in parts (rtl/tdc_decode.sv): here
// h = a div 8 + b div 8 (0..4) and l = a mod 8 + b mod 8 (0..14), c = 8 h + l, and the readings that force
// it to an end (rtl/adpll_logic.sv: the edge counts' difference, no fresh word, tap 0) apply, c = 32 or
// 0. The logic's timing (docs/design-notes.md): the code arrives late, so this is two small one-hot sums
// and an AND-OR of one-hot selects, nothing more. Each form has its own instance, kept as a block of its
// own, so that the late selects' fan-out is split among the forms and the area-led mapping keeps them flat.
// The caller takes from the pair only what it needs (a sign, a carry, a few bits, or the pair into
// registers), never one wide sum: in this flow's area-led mapping a wide sum becomes a ripple-carry
// chain, while the carry out of a sum stays a tree.
(* keep_hierarchy *)
module lin_sel #(
  parameter int KW = 28
) (
  input  logic [4:0][KW-1:0]   r,    // k + 8 x h
  input  logic [14:0][KW-1:0]  m,    // x l
  input  logic [2:0]           ha,   // the word's count: one-hot a div 8, a mod 8, b div 8, b mod 8
  input  logic [7:0]           la,
  input  logic [2:0]           hb,
  input  logic [7:0]           lb,
  input  logic                 frc,  // the reading is forced to an end ...
  input  logic                 frc_hi,  // ... c = 32 (else 0)
  output logic [KW-1:0]        rs,   // r[h]
  output logic [KW-1:0]        ms    // m[l]
);
  logic [4:0]  hs, hf;
  logic [14:0] ls, lf;
  always_comb begin
    hs = '0;
    ls = '0;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) hs[i + j] = hs[i + j] | (ha[i] & hb[j]);
    for (int i = 0; i < 8; i++)
      for (int j = 0; j < 8; j++) ls[i + j] = ls[i + j] | (la[i] & lb[j]);
    hf = frc ? {frc_hi, 3'd0, !frc_hi} : hs;
    lf = frc ? 15'd1 : ls;
    rs = '0;
    ms = '0;
    for (int h = 0; h < 5; h++)  rs = rs | ({KW{hf[h]}} & r[h]);
    for (int l = 0; l < 15; l++) ms = ms | ({KW{lf[l]}} & m[l]);
  end
endmodule
