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
//
// The rules, as rtl/adpll_logic.sv applies them to the code with the edge counts' (e = c - 16):
//   Q[0] = 0, two ones or more beyond it   REF's falling edge: e = +16 if amb_late, else -16, saturated
//   Q[0] = 0 otherwise                     the early end: e = -16, saturated
//   all ones                               the late end: code 32, e = +16, saturated
//   else                                   e = code - 16
// Timing (the logic's timing, docs/design-notes.md): the word arrives half a period before the filter's
// registers sample, so the count is given as the filter uses it: the two 16-tap halves' counts a and b
// (c = a + b), each one-hot in two parts, a div 8 (0..2) and a mod 8, from thermometer counts merged from
// 4-tap groups. The forms' select blocks add the parts themselves (rtl/lin_sel.sv): c = 8 (a div 8 +
// b div 8) + (a mod 8 + b mod 8). The rules' flags (tap 0, all ones, two ones or more beyond tap 0) come
// from their own shallow trees, not from the count, so the rules force the code while it settles.
module tdc_decode (
  input  logic [31:0]       q,         // thermometer from the sense-amp flops (stable after DIVR)
  output logic [2:0]        ha,        // the ones count of taps 0..15, a: one-hot a div 8
  output logic [7:0]        la,        // one-hot a mod 8
  output logic [2:0]        hb,        // the same for taps 16..31, b
  output logic [7:0]        lb,
  output logic              q0,        // tap 0 (0: the early end or REF's falling edge in the line)
  output logic              all1,      // every tap one: code 32, the late end
  output logic              ge2        // two ones or more beyond tap 0 (with q0 = 0: REF's falling edge)
);
  // ---- ones count ----
  // th16: t[k] = (ones among 16 taps) >= k, t[0] = 1; 4-tap groups merged as t[k] = OR_i a[i] & b[k - i]
  function automatic logic [16:0] th16(input logic [15:0] w);
    logic [4:0]  t4 [4];
    logic [8:0]  t8 [2];
    logic [16:0] t;
    for (int g = 0; g < 4; g++) begin
      logic a, b, c, d;
      {d, c, b, a} = w[4*g +: 4];
      t4[g][0] = 1'b1;
      t4[g][1] = a | b | c | d;
      t4[g][2] = (a & b) | (a & c) | (a & d) | (b & c) | (b & d) | (c & d);
      t4[g][3] = (a & b & c) | (a & b & d) | (a & c & d) | (b & c & d);
      t4[g][4] = a & b & c & d;
    end
    for (int g = 0; g < 2; g++) begin
      t8[g] = '0;
      for (int k = 0; k <= 8; k++)
        for (int i = 0; i <= 4; i++)
          if (k - i >= 0 && k - i <= 4) t8[g][k] = t8[g][k] | (t4[2*g][i] & t4[2*g+1][k-i]);
    end
    t = '0;
    for (int k = 0; k <= 16; k++)
      for (int i = 0; i <= 8; i++)
        if (k - i >= 0 && k - i <= 8) t[k] = t[k] | (t8[0][i] & t8[1][k-i]);
    return t;
  endfunction

  always_comb begin
    logic [16:0] ta, tb;
    ta = th16(q[15:0]);
    tb = th16(q[31:16]);
    // each half's count one-hot: mod 8 and div 8 (0..2; 16 is 2 and 0)
    for (int m = 0; m < 8; m++) begin
      la[m] = (ta[m] & !ta[m+1]) | (ta[m+8] & !ta[m+9]);
      lb[m] = (tb[m] & !tb[m+1]) | (tb[m+8] & !tb[m+9]);
    end
    la[0] = la[0] | ta[16];
    lb[0] = lb[0] | tb[16];
    ha = {ta[16], ta[8] & !ta[16], !ta[8]};
    hb = {tb[16], tb[8] & !tb[16], !tb[8]};
  end

  // ---- the rules' flags, each its own shallow tree ----
  always_comb begin
    logic [31:0] any_v, two_v;
    q0   = q[0];
    all1 = &q;
    // two ones or more among taps 1..31: (any, two) of pairs merged down a balanced tree, five levels
    any_v = {q[31:1], 1'b0};
    two_v = '0;
    for (int l = 0; l < 5; l++)
      for (int k = 0; k < 32; k++)
        if (k % (2 << l) == 0) begin
          two_v[k] = two_v[k] | two_v[k + (1 << l)] | (any_v[k] & any_v[k + (1 << l)]);
          any_v[k] = any_v[k] | any_v[k + (1 << l)];
        end
    ge2 = two_v[0];
  end
endmodule
