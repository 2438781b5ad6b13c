// The phase error's code selects a linear form's pair (rs, ms) from its tables (rtl/lin_tab.sv): f = rs + ms.
// The code comes one-hot in two parts, c div 8 and c mod 8 (rtl/tdc_decode.sv), and the readings that
// force it to an end (rtl/adpll_logic.sv: the edge counts' difference, no fresh word, tap 0) apply here,
// c = 32 or 0. The logic's timing (docs/design-notes.md): the code arrives late, so this is an AND-OR of
// one-hot selects and nothing more. Each form has its own instance, kept as a block of its own, so that
// the late selects' fan-out is split among the forms and the area-led mapping keeps the selects flat.
// The caller takes from the pair only what it needs (a sign, a carry, a few bits, or the pair into
// registers), never one wide sum: in this flow's area-led mapping a wide sum becomes a ripple-carry
// chain, while the carry out of a sum stays a tree.
(* keep_hierarchy *)
module lin_sel #(
  parameter int KW = 28
) (
  input  logic [4:0][KW-1:0]   r,    // k + 8 x h
  input  logic [7:0][KW-1:0]   m,    // x l
  input  logic [4:0]           ch,   // the word's count: one-hot c div 8
  input  logic [7:0]           cl,   // one-hot c mod 8
  input  logic                 frc,  // the reading is forced to an end ...
  input  logic                 frc_hi,  // ... c = 32 (else 0)
  output logic [KW-1:0]        rs,   // r[c div 8]
  output logic [KW-1:0]        ms    // m[c mod 8]
);
  logic [4:0] chf;
  logic [7:0] clf;
  always_comb begin
    chf = frc ? {frc_hi, 3'd0, !frc_hi} : ch;
    clf = frc ? 8'd1 : cl;
    rs  = '0;
    ms  = '0;
    for (int h = 0; h < 5; h++) rs = rs | ({KW{chf[h]}} & r[h]);
    for (int l = 0; l < 8; l++) ms = ms | ({KW{clf[l]}} & m[l]);
  end
endmodule
