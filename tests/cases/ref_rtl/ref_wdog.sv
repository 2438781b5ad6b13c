// Reference watchdog (design review R26): sees REF stop from the DCO side, where a clock still runs.
// (The reference copy: the same source as rtl/ref_wdog.sv.)
//
// REF's rising edges (REFB's falling edges) step a 3-bit Gray count; two DIVR flops take it across, a
// third keeps the last value, and a DIVR edge whose synchronised count equals the last one is a stall.
// lost rises at the K-th consecutive stall: K = 2 while LOCK is high (one DIVR edge a reference period:
// every DIVR edge sees the count move, or a stall with a double move after it where the first flop
// resolved late, so two consecutive stalls never come from a running REF), K = 3 otherwise (band search's
// high trials run DIVR up to about 2 f_ref, where every other edge sees no move and a late resolution
// adds a second: two consecutive stalls happen while REF runs, three only above about 3 f_ref). LOCK
// reaches the DIVR side through two DIVR flops. In lock, with REF's last edge at 0 and DIVR about 16 TDC
// steps after each REF edge: the stalls are the samples at T and 2T, judged at the DIVR edges 3T and 4T,
// so lost rises 3T after the first missing REF edge, inside four reference periods. Three bits hold the
// count's moves between DIVR edges at band search's low trials (DIVR at about f_ref / 2.6: 2 or 3 moves;
// a 1-bit toggle would read 2 moves as none): a count aliases only where DIVR's period is a multiple of
// eight reference periods.
// lost holds until the synchronised count has moved on J = 4 DIVR edges (a stall of K clears that
// tally): 4 moves are at least 4 REF edges, 3 REF periods and more after REF's return, so REFB has
// risen at least 3 times with lost steady high, and the REFB side's two flops (ref_lost_s) have taken
// it, and its LOCK (cleared at its third edge after the return) has fallen before lost does.
// rstn clears both sides asynchronously: lost low, and the synchroniser set as if the count had just
// moved twice, so that the first DIVR edges after reset, which may come before REF's first edge, judge
// no stall from the reset values themselves (RTL test, the co-simulation wrapper: with the reset values
// all equal, lost rose at the third DIVR edge after reset); a reference that never starts is seen K
// stalls after its first DIVR edges.
module ref_wdog (
  input  logic refb,        // REFB; its falling edge is REF's rising edge
  input  logic divr,        // retimed divider output: the watchdog's clock
  input  logic rstn,        // asynchronous reset
  input  logic locked,      // LOCK (REFB domain): K = 2 while high, 3 otherwise
  output logic lost,        // DIVR domain: REF stopped (gates LOCK at once; STATUS.REF_LOST_NOW)
  output logic lost_s       // lost through two REFB flops (the REFB domain's view)
);
  // ---- REF side: a Gray count of REF's rising edges ----
  logic [2:0] g_ref;
  always_ff @(negedge refb or negedge rstn)
    if (!rstn) g_ref <= '0;
    else begin
      logic [2:0] b;
      b = {g_ref[2], g_ref[2] ^ g_ref[1], g_ref[2] ^ g_ref[1] ^ g_ref[0]} + 3'd1;   // Gray to binary, + 1
      g_ref <= b ^ (b >> 1);
    end

  // ---- DIVR side ----
  logic [2:0] s1, s2, s3;   // synchroniser (s1, s2) and the last synchronised count
  logic [1:0] stall;        // consecutive stalls, 0..3
  logic [1:0] moves;        // moves seen while lost, 0..3
  logic       lk1, lk2;     // LOCK through two DIVR flops
  logic       still, hit;
  always_comb begin
    still = (s2 == s3);
    hit   = still && (stall >= (lk2 ? 2'd1 : 2'd2));            // the K-th consecutive stall (or later)
  end
  always_ff @(posedge divr or negedge rstn)
    if (!rstn) begin
      {s1, s2, s3} <= {3'b001, 3'b000, 3'b001};   // as if the count had just moved twice
      {lk1, lk2}   <= '0;
      stall        <= '0;
      moves        <= '0;
      lost         <= 1'b0;
    end else begin
      {s1, s2, s3} <= {g_ref, s1, s2};
      {lk1, lk2}   <= {locked, lk1};
      stall        <= still ? ((stall == 2'd3) ? stall : stall + 2'd1) : 2'd0;
      if (!lost) begin
        lost  <= hit;
        moves <= '0;
      end else if (hit) begin
        moves <= '0;                                   // stalled again: the tally restarts
      end else if (!still) begin
        moves <= moves + 2'd1;
        if (moves == 2'd3) lost <= 1'b0;               // the 4th move
      end
    end

  // ---- REFB side: two flops ----
  logic r1;
  always_ff @(posedge refb or negedge rstn)
    if (!rstn) {r1, lost_s} <= '0;
    else       {r1, lost_s} <= {lost, r1};
endmodule
