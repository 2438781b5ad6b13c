// Band search: a binary search on BAND (successive approximation, top bit first) with I = 64 and P = 15
// (the sequencer holds them), each step counting DIVR's rising edges over a window of W reference cycles.
// With the DCO at N f_ref, DIVR runs at f_ref and the count is W: the target needs no N. A step keeps its
// trial bit when the count is at most the threshold T (the DCO not above target by more than about half
// a band step), so the search ends on the highest band whose frequency at I = 64, P = 15 lies below the
// target plus about half a band step: the band nearest the target.
//
// Sizing of the windows. A count over W cycles is floor(W x) or ceil(W x), x = f_DCO / (N f_ref), as
// DIVR's phase falls: a step decides right whenever W x lies outside (T, T + 1), a span of 1/W. The band
// step is about 2.7 % (architecture section 3), so half a band step is 1.35 %; the last step's span must
// be finer than that, so W = 128 (0.78 %), with T = 129: the undecided span is x = +0.78 % .. +1.56 %,
// centred near half a band step above target. A wrong decision at a step whose span is 1/W leaves the
// result within half a band step plus 1/W of the target (the later steps close in on the band beside
// the trial); the integral bank covers +-64 codes, about +-6 % of frequency (6.37 MHz codes at 6.5 GHz),
// and the hand-over thresholds +-48 codes (4.7 %), so the early windows need 1/W + 1.35 % below about
// 4.7 %: W = 32 (3.1 %, T = 32: undecided x = 0 .. +3.1 %) for bits 5 to 2, W = 64 (1.6 %, T = 64) for
// bit 1, W = 128 for bit 0. Each step also waits two cycles for the count's synchroniser (rtl/div_count.sv:
// the count read at edge j is the count at edge j - 2), so the search takes 4 x 34 + 66 + 130 = 332
// reference cycles, 1.33 us at 250 MHz, within the 1.5 us of the cold-start budget.
//
// Timing: the trial band loads at edge j (band_ld, taken by the sequencer's band register); the count read
// at edge j + 2 is the window's start (the count at j), the one read at j + W + 2 its end (the count at
// j + W), and the next trial loads at that edge. done marks the edge whose band_ld is the result.
module band_search (
  input  logic       clk,      // REFB
  input  logic       rstn,     // asynchronous reset
  input  logic       start,    // this edge enters band search (first trial: band 32)
  input  logic       active,   // the sequencer is in band search
  input  logic [7:0] cnt,      // DIVR count (rtl/div_count.sv)
  output logic [5:0] band_ld,  // band to load at this edge, where start is 0 (where it is 1: 32, taken
                               // by the sequencer itself, since start comes late in the cycle)
  output logic       done      // this edge ends the search: band_ld is the result
);
  logic [5:0] trial, result;
  logic [2:0] k;               // bit under trial
  logic [7:0] timer;           // edges since the trial loaded, from 1
  logic [7:0] c_s;             // count at the window's start

  logic [7:0] w_len, thr, c_win;
  logic       keep;
  logic [5:0] res_n, trial_n;
  logic       decide;

  always_comb begin
    case (k)
      3'd1:    begin w_len = 8'd64;  thr = 8'd64;  end
      3'd0:    begin w_len = 8'd128; thr = 8'd129; end
      default: begin w_len = 8'd32;  thr = 8'd32;  end
    endcase
    c_win   = cnt - c_s;                            // modulo 256
    keep    = (c_win <= thr);
    res_n   = keep ? trial : result;
    trial_n = res_n | (6'd1 << (k - 3'd1));
    decide  = active && (timer == w_len + 8'd2);
    done    = decide && (k == 3'd0);
    if (done)        band_ld = res_n;
    else if (decide) band_ld = trial_n;
    else             band_ld = trial;
  end

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      trial  <= 6'd32;
      result <= '0;
      k      <= 3'd5;
      timer  <= '0;
      c_s    <= '0;
    end else if (start) begin
      trial  <= 6'd32;
      result <= '0;
      k      <= 3'd5;
      timer  <= 8'd1;
    end else if (active) begin
      timer <= timer + 8'd1;
      if (timer == 8'd2) c_s <= cnt;
      if (decide && !done) begin
        result <= res_n;
        trial  <= trial_n;
        k      <= k - 3'd1;
        timer  <= 8'd1;
      end
    end
endmodule
