// The edge counts' direction for rtl/edge_ext.sv: the late Gray count picks the tests made for each of its 16
// values from REFB-domain registers. Kept as a block of its own (the logic's timing, docs/design-notes.md):
// the area-led mapping would otherwise share it with the offset's subtraction, a ripple chain after the
// count instead of a 16:1 select.
(* keep_hierarchy *)
module edge_dir (
  input  logic [15:0] dnz,     // d != 0 for each Gray count
  input  logic [15:0] dng,     // d < 0 for each Gray count
  input  logic [3:0]  g,       // the Gray count
  output logic [1:0]  dir      // {d < 0, d != 0}
);
  assign dir = {dng[g], dnz[g]};
endmodule
