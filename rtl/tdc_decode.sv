// TDC decoder: the sense-amp flops' thermometer word Q[31:0] to the signed phase error e = code - 16.
//
// Q[k] = 1 when REF's rising edge had passed tap k as DIVR rose, so the count of ones is the code
// (0..32) and lock sits at 16. A ones count reads a thermometer with one bubble within one code of
// its edge, so no bubble correction is needed past that.
// First-tap rule: Q[0] = 0 means either all zeros (DIVR early, REF's edge not yet in the line) or
// REF's falling edge already running down the line (DIVR nearly half a reference period early: the
// first taps read 0, later taps 1), which a ones count would read as "late". Both are "early", so
// Q[0] = 0 gives e = -16 whatever the later taps hold. A bubble at tap 0 itself can only appear when
// the edge sits at tap 0, where -16 is the right reading within a code.
// All ones (code 32) is the line's late end, e = +16. Both ends raise sat_line.
module tdc_decode (
  input  logic [31:0]       q,         // thermometer from the sense-amp flops (stable after DIVR)
  output logic signed [6:0] e,         // code - 16, -16..+16
  output logic              sat_line   // e at an end of the line
);
  logic [5:0] code;

  always_comb begin
    code = '0;
    for (int k = 0; k < 32; k++) code = code + {5'd0, q[k]};
  end

  always_comb begin
    if (!q[0]) begin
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
