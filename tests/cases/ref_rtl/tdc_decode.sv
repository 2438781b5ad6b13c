// TDC decoder: the sense-amp flops' thermometer word Q[31:0] to the signed phase error e = code - 16.
//
// Q[k] = REF's level at DIVR's rising edge as seen k taps down the line (tap k shows REF as it was k steps
// earlier), so with REF's rising edge in the line the word is ones from tap 0 up to the edge, zeros
// beyond; the count of ones is the code (0..32) and lock sits at 16. A ones count reads a thermometer
// with one bubble within one code of its edge, so no bubble correction is needed past that.
// All ones (code 32) is the line's late end, e = +16; all zeros (code 0) its early end, e = -16; both
// raise sat_line.
//
// First-tap rule (second review, case 3): Q[0] = 0 with ones further down is REF's falling edge in the
// line (zeros first, ones beyond), which a ones count would read as an in-line code; Q[0] = 0 with at most
// one one is the early end (a bubble near tap 0), e = -16. A falling edge in the line puts DIVR half a
// reference period from REF's rising edge, and the word alone can't tell whether DIVR came just before
// REF's falling edge (REFB's rising edge: nearly half a period late) or just after it (nearly half a
// period early); both are the same instant of the reference cycle. The first landing read every such word
// as early, right for DIVR just after REFB's edge, wrong just before it, where the edge counts
// (rtl/edge_ext.sv) are still equal: the counts say "late" from REFB's edge on and the word said "early"
// just before it, a stable point of the saturated detector at REFB's edge, half a period from lock (the
// logic's design failure at ff, N = 26, start phase 0.5: model, the gear held there 2.2 us until the
// acquisition limit sent it back to band search). The phase reaches this word only through saturated
// readings on one side (all ones: late, before REFB's edge; all zeros: early, after it; or an edge-count
// difference), each about 1.8 ns wide, never across them in a cycle, so the word takes the direction of
// the last readings: amb_late, the late flag through two REFB flops (rtl/acq_sync.sv; a flop's output,
// so no combinational loop and no new sampling of the word). The saturated detector then has its one
// turn at REFB's edge, where the edge counts turn too, whatever the line's offset and REFB's delay at a
// corner (the tap where REFB's edge falls moves with both).
module tdc_decode (
  input  logic [31:0]       q,         // thermometer from the sense-amp flops (stable after DIVR)
  input  logic              amb_late,  // the direction for REF's falling edge in the line: 1 late, 0 early
  output logic signed [6:0] e,         // code - 16, -16..+16
  output logic              sat_line   // e at an end of the line
);
  logic [5:0] code;

  always_comb begin
    code = '0;
    for (int k = 0; k < 32; k++) code = code + {5'd0, q[k]};
  end

  always_comb begin
    if (!q[0] && code >= 6'd2) begin         // REF's falling edge in the line
      e        = amb_late ? 7'sd16 : -7'sd16;
      sat_line = 1'b1;
    end else if (!q[0]) begin                // the early end, a bubble at most
      e        = -7'sd16;
      sat_line = 1'b1;
    end else if (code == 6'd32) begin
      e        = 7'sd16;
      sat_line = 1'b1;
    end else begin
      e        = $signed({1'b0, code}) - 7'sd16;
      sat_line = 1'b0;
    end
  end
endmodule
