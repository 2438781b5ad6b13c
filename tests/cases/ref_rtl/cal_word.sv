// One calibration snapshot: the TDC word with CAL = 1 (the DCO's waveform along the line, sampled on
// REF), read for its complete runs and its first edge. Combinational, on a registered word.
//
// The word is first cleaned of single-bit bubbles by a majority of three neighbours (bits 1 to 30; the end
// bits are kept): a half period is at least 4 taps inside the calibration's P_T window (8 taps and up),
// so no real run is lost, while a flop that resolved against its neighbours at the edge is. Then, with
// a transition at position k (1..31) where bit k differs from bit k - 1:
//   t1, tm      the first and the last transition; runs wholly between them are complete (bounded on
//               both sides inside the word)
//   sum_h, n_h  total length and count of the complete runs of ones ("high"; which DCO level it is
//               does not matter: P_T = mean high + mean low)
//   sum_l, n_l  the same for the runs of zeros
//   t1, pol1    the first edge, for the drift: pol1 = 1 for a 1-to-0 transition (the end of a run of
//               ones), 0 for 0-to-1 (the start of one)
//   run1_len, run1_high, run1_ok  the first complete run (from t1 to the second transition), for the
//               rough half periods the drift's unwrapping starts from
module cal_word (
  input  logic [31:0] w,
  output logic        has_edge,   // at least one transition
  output logic [4:0]  t1,
  output logic        pol1,
  output logic [5:0]  sum_h,
  output logic [5:0]  sum_l,
  output logic [4:0]  n_h,
  output logic [4:0]  n_l,
  output logic [4:0]  run1_len,
  output logic        run1_high,
  output logic        run1_ok
);
  logic [31:0] wf, tr, tra, trb, mask;
  logic [4:0]  tm, t2;
  logic        has2;

  always_comb begin
    wf[0]  = w[0];
    wf[31] = w[31];
    for (int k = 1; k < 31; k++)
      wf[k] = (w[k - 1] & w[k]) | (w[k] & w[k + 1]) | (w[k - 1] & w[k + 1]);

    tr  = '0;
    tra = '0;
    trb = '0;
    for (int k = 1; k < 32; k++) begin
      tr[k]  = wf[k] ^ wf[k - 1];
      tra[k] = wf[k] & ~wf[k - 1];
      trb[k] = ~wf[k] & wf[k - 1];
    end
    has_edge = |tr;

    t1 = 5'd0;
    for (int k = 31; k >= 1; k--) if (tr[k]) t1 = 5'(k);
    tm = 5'd0;
    for (int k = 1; k < 32; k++) if (tr[k]) tm = 5'(k);
    t2   = 5'd0;
    has2 = 1'b0;
    for (int k = 31; k >= 1; k--)
      if (tr[k] && 5'(k) > t1) begin
        t2   = 5'(k);
        has2 = 1'b1;
      end
    pol1 = wf[t1 - 5'd1];

    for (int k = 0; k < 32; k++) mask[k] = (5'(k) >= t1) && (5'(k) < tm);
    sum_h = '0;
    sum_l = '0;
    n_h   = '0;
    n_l   = '0;
    for (int k = 0; k < 32; k++) begin
      logic hi, lo, ra, rb;
      hi    = wf[k] & mask[k];
      lo    = !wf[k] & mask[k];
      ra    = tra[k] & mask[k];
      rb    = trb[k] & mask[k];
      sum_h = sum_h + {5'd0, hi};
      sum_l = sum_l + {5'd0, lo};
      n_h   = n_h + {4'd0, ra};
      n_l   = n_l + {4'd0, rb};
    end

    run1_ok   = has_edge && has2;
    run1_len  = t2 - t1;
    run1_high = wf[t1];
  end
endmodule
