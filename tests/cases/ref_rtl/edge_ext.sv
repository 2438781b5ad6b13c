// Phase detector extension by REF and DIVR edge counts: the detector knows frequency, as a PFD does.
//
// cnt_ref counts REF's rising edges (REFB's falling edges); cnt_div counts DIVR's rising edges in Gray
// code, so that REFB's rising edge reads either the old or the new count, never a mix, whatever the
// phase. At each REFB rising edge d = cnt_ref - cnt_div - offset (mod 16, signed); while d differs
// from zero the phase error is saturated in its direction: dir = +1 (REF's count leads: DIVR late),
// dir = -1 (DIVR's count leads: DIVR early). Like a PFD the memory holds one cycle at most: a
// difference beyond +-1 is taken into the offset, so slipped cycles are not paid back.
// The counts cross to REFB combinationally, as the TDC word does: DIVR comes half a reference period
// before REFB's rising edge in lock (architecture, clocking and data flow).
// Four-bit counts carry up to six DIVR edges a reference cycle (d stays within -8..7 before clamping).
// Reset (run = 0) clears both counts and the offset: reset and preset make the counts equal.
// slip (design review R25): in TRACK with LOCK high, a difference of one while the TDC word lies inside
// the line is a slipped or extra reference edge (a missing REF pulse, a runt), not DIVR a period off:
// rtl/adpll_logic.sv then reads the word, and the whole difference goes into the offset at this edge.
// fresh: a DIVR edge came since the last REFB rising edge, so the TDC word belongs to this cycle. It does
// not where DIVR has just moved later across REFB's edge: the counts then read equal (the difference
// rose from -1 to 0) while the word is the one DIVR took before that edge, a full ones word that reads
// "late" where DIVR is in fact nearly half a period early (the gear turned on it and held DIVR at REFB's
// edge: the logic's design failure, ff, N = 26, start phase 0.583, model).
module edge_ext (
  input  logic       refb,   // logic clock; its falling edge is REF's rising edge
  input  logic       divr,   // retimed divider output
  input  logic       run,    // 0 holds the counts equal (reset, preset)
  input  logic       slip,   // this edge takes the whole difference into the offset (R25)
  output logic [1:0] dir,    // 2'b01: DIVR late (+16), 2'b11: DIVR early (-16), 2'b00: counts equal
  output logic       fresh   // a DIVR edge came since the last REFB rising edge: the TDC word is this cycle's
);
  logic [3:0] cnt_ref;       // binary: REFB's own domain
  logic [3:0] cnt_div;       // Gray: read across to REFB
  logic [3:0] cnt_div_bin;   // cnt_div decoded
  logic [3:0] cnt_div_nxt;   // next Gray count
  logic [3:0] offset;        // differences beyond +-1, taken away
  logic [3:0] d;             // cnt_ref - cnt_div - offset, mod 16
  logic [3:0] d_clamped;     // d limited to -1..+1

  // run resets the counts asynchronously here and loads the codes synchronously elsewhere: it leaves
  // reset on REFB's rising edge, away from both counters' edges in lock.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(negedge refb or negedge run)
    if (!run) cnt_ref <= '0;
    else      cnt_ref <= cnt_ref + 4'd1;

  assign cnt_div_bin = cnt_div ^ (cnt_div >> 1) ^ (cnt_div >> 2) ^ (cnt_div >> 3);

  always_comb begin
    logic [3:0] b;
    b = cnt_div_bin + 4'd1;
    cnt_div_nxt = b ^ (b >> 1);
  end

  always_ff @(posedge divr or negedge run)
    if (!run) cnt_div <= '0;
    else      cnt_div <= cnt_div_nxt;

  always_comb begin
    d = cnt_ref - cnt_div_bin - offset;
    if ($signed(d) > 4'sd1)       d_clamped = 4'd1;
    else if ($signed(d) < -4'sd1) d_clamped = 4'hF;
    else                          d_clamped = d;
    dir = d_clamped[1:0];         // 0001 -> 01, 1111 -> 11, 0000 -> 00
  end

  always_ff @(posedge refb or negedge run)
    if (!run) offset <= '0;
    else      offset <= offset + (slip ? d : d - d_clamped);

  // The count as of the last REFB rising edge (the Gray count read across, as above): where it has not
  // moved, no DIVR edge came in this cycle and the sense-amp word is the last cycle's, taken by a DIVR
  // edge on the other side of REFB's edge (rtl/adpll_logic.sv does not read it then).
  logic [3:0] div_seen;
  always_ff @(posedge refb or negedge run)
    if (!run) div_seen <= '0;
    else      div_seen <= cnt_div;
  assign fresh = (cnt_div != div_seen);
  /* verilator lint_on SYNCASYNCNET */
endmodule
