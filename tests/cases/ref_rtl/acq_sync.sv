// Q's saturation flags for the acquisition gear, through two REFB flops (second review, case 4).
//
// In acquisition DIVR may come at any time in the reference cycle, also at REFB's rising edge, where the
// sense-amp flops' word (and the edge counts) change as the code registers sample them. The gear does not
// act on that word directly: it acts on two flags, "saturated" and "late" (DIVR after REF beyond the line:
// e = +16), taken from the decoder and the edge-count extension and passed through two REFB flops, so
// that a flag caught changing resolves before it is used. The combinational word drives the filter only
// once these flags show REF's edge inside the line, that is DIVR within the line's span of REF's rising
// edge, half a reference period away from REFB's edge: the word is then stable when REFB samples it, and
// two cycles of frequency error (a few hundred ps at most) can't bring DIVR to REFB's edge.
// valid follows run through the same two flops: the flags mean something only from two edges after the
// edge counts start (run rises).
module acq_sync (
  input  logic clk,      // REFB
  input  logic rstn,     // asynchronous reset
  input  logic run,      // the edge counts run (acquisition, tracking)
  input  logic sat,      // e saturated this cycle (decoder's line end or edge-count difference)
  input  logic late,     // e = +16 (DIVR late)
  output logic f_valid,  // the flags below are from a cycle with the counts running
  output logic f_sat,    // saturated, two edges ago
  output logic f_late    // late, two edges ago
);
  logic v1, s1, l1;
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      {v1, s1, l1} <= '0;
      {f_valid, f_sat, f_late} <= '0;
    end else begin
      {v1, s1, l1} <= {run, sat, late};
      {f_valid, f_sat, f_late} <= {v1 & run, s1, l1};
    end
endmodule
