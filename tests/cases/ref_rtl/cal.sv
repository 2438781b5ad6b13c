// Gain calibration (architecture section 3; design review R7, R12; second review, case 2). The loop is
// open: the sequencer loads the codes given here every edge. CAL = 1 sends the DCO down the TDC's line
// and clocks its flops with REF, so each word is a stretch of the DCO's waveform, one TDC step a tap
// (rtl/cal_word.sv reads it). Integer and fixed-point arithmetic only; the divisions are serial
// (rtl/divu.sv, five cycles each).
//
// 1. Period. In every word the complete runs (bounded on both sides) of ones and of zeros are summed and
//    counted; P_T = mean high + mean low, the DCO period in TDC steps (8 fraction bits). The forced drift
//    below moves the waveform along the line from word to word, so the runs' one-tap quantization
//    averages out (design review R12). Each reading is within a tap, its error spread over at most half a
//    tap once dithered, so the mean of n is within 1/sqrt(n) tap (two sigma) and P_T within sqrt(2/n);
//    "known to 2 %" is sqrt(2/n) <= 0.02 P_T, that is n P_T^2 >= 5000 with n the smaller of the two counts
//    (35 pairs at P_T = 12, the ss, 6.5 GHz end; 2 at P_T = 53, ff at 4 GHz). Words are taken until that
//    holds, the blocks' words included.
// 2. Drift. The phase of the DCO's waveform at REF's edge is the position of one edge in the word: the
//    first transition, a 1-to-0 transition taken back by the mean high run to the 0-to-1 it ends. From word
//    to word it moves by the DCO's frequency error against N f_ref, in taps a cycle, up to a wrap of one
//    period, unwrapped with the rough period of the first complete runs (the first of either kind: at ff
//    and 4 GHz, P_T = 53, a complete run fits the line at few phases; a step beyond half a period is a
//    wrap; the drift stays within a quarter period a cycle: at most 15 P codes of residual plus 15 forced,
//    about 0.11 periods a cycle at tt and 0.18 with the 1.5 MHz unit of the ss extreme, plus the I step).
//    Each block holds its codes for 16 intervals (17 words: the first taken after the codes changed) and
//    keeps the wraps W, the raw start and end positions and their polarities; its drift in taps is
//    D = W P_T + (end - start) - H (pol_end - pol_start), computed at the end with the final P_T and H.
// 3. Blocks, two levels each of P and I in a factorial (all four combinations, 16 intervals each):
//       1: P +15, I0 + 2    2: P +15, I0 - 2    3: P -15, I0 + 2    4: P -15, I0 - 2
//    C_P = D1 + D2 - D3 - D4 is 2 x 16 cycles of a 30-code P step: C_P = 960 k_P' (k_P' taps a cycle a P
//    code), the I step cancelling; C_I = D1 - D2 + D3 - D4 = 128 k_I'; the 64 cycles give both contrasts
//    the precision of 32 + 32 cycles of each. Then, with G = 0.10 (architecture section 3):
//       k_P = k_P' / P_T = C_P / (960 P_T)          (df_P / f_ref; CALRES)
//       a   = G / (k_P P_T) = G / k_P' = 96 / C_P  (P_T drops out of a)
//       b   = a G / 8 = a / 80
//       K_I / K_P = k_I' / k_P' = 7.5 C_I / C_P
// 4. Band step, differentially (second review, case 2): block 5 holds BAND + 1 with I lowered by the band
//    step in use (KB_I, register or previous calibration) and P centred, so its drift relative to the
//    centre, (D1 + D2 + D3 + D4) / 4, is the small residual (KB_true - KB_I) k_I' a cycle, not the band's
//    full 0.7 periods a cycle that would alias; KB_true = KB_I + (8 D5 - 2 (D1 + .. + D4)) / C_I. At band
//    63, or where I0 - KB_I < 0, the block steps down (BAND - 1, I0 + KB_I) and the sign turns; where
//    neither fits, the block is left out and KB_I kept.
// Failure (CAL_FAIL, the GAIN registers' values stay in use): no complete half period within 512 cycles,
// or no complete run of one of the two kinds by then (a DCO stopped, a TDC or CAL path broken, or half a period longer than the line); a
// word without any transition during the blocks; P_T outside 8..64 steps (the design spans 11.8 at ss,
// 6.5 GHz, to 53 at ff, 4.0 GHz; below 8 a half period is 4 taps and the runs' quantization exceeds the
// budget, above 64 a half period no longer fits the line); k_P outside 0.0004..0.012 (0.1 to 3 MHz a P
// code at 250 MHz: the bank's unit is at most 1.5 MHz at every corner, about 0.34 MHz at 4 GHz at tt;
// beyond these a factor of two the bank or the measurement is broken); a or K_I/K_P outside their
// registers' ranges (a < 16, 1 <= K_I/K_P < 16).
// The band step is not a reason to fail. Its window follows what the hand-over needs: it lands I at
// 112 - KB_I (or 16 + KB_I), which must stay inside the other threshold with room to wander, so
// 8 <= KB_I <= 88 (at least 8 codes inside 16 and 112; under 8 integral codes a band step means a broken
// bank). A band step measured outside it (or overflowing) keeps KB_I at the value in use (the register's,
// or the last calibration's) and raises kb_kept, while a, b and K_I/K_P, measured from other blocks, apply:
// a wrong band step costs a phase hit at a hand-over, which LOCK rides or the loss-of-lock path repairs,
// while throwing away good gains costs the bandwidth row everywhere (the first landing failed every
// calibration at ff, N = 16, where the band step is 65.8 I codes, against a window of 8 to 64, and ran
// the loop on the register's gains 43 % low: model, build/logicfix). The register map has no bit for
// kb_kept; STATUS bit 24 shows it (KB_KEPT).
// Time: 2 words skipped as the line switches, the forced drift (P +-15, 16 cycles each way) until the
// first complete run, 4 or 5 blocks of 17 cycles, the divisions (about 40 cycles): 134 to 160 cycles (0.54
// to 0.64 us) in the model at tt, N = 16 and 26 (build/logic-model, cold starts at eight phases); where
// complete runs are rare (P_T = 53, ff at 4 GHz) the 2 % rule adds words, up to 285 cycles.
module cal (
  input  logic        clk,        // REFB
  input  logic        rstn,       // asynchronous reset
  input  logic        start,      // this edge enters calibration, from the codes band0, i0
  input  logic        active,     // the sequencer is in calibration
  input  logic [5:0]  band0,
  input  logic [6:0]  i0,
  input  logic [4:0]  p0,         // P when calibration started, restored at the end
  input  logic [6:0]  kb0,        // band step in I codes, in use
  input  logic [31:0] q_tdc,
  output logic [5:0]  band_ld,    // codes to load at this edge
  output logic [6:0]  i_ld,
  output logic [4:0]  p_ld,
  output logic        cal_o,      // CAL to the TDC
  output logic        done,       // this edge ends calibration: the codes above are band0, i0, p0
  output logic [5:0]  band0_q,    // the codes calibration started from (the sequencer returns to them
  output logic [6:0]  i0_q,       // where the reference is lost during calibration: rtl/seq.sv)
  output logic [4:0]  p0_q,
  output logic        ok,         // with done: the results below are good (taken at that edge)
  output logic [15:0] a_cal,      // 12 fraction bits
  output logic [15:0] b_cal,      // 16 fraction bits
  output logic [15:0] kikp_cal,   // 12 fraction bits
  output logic [6:0]  kb_cal,
  output logic [15:0] p_t,        // 8 fraction bits
  output logic [15:0] k_p,        // 20 fraction bits
  output logic        kb_kept     // the last calibration measured a band step outside 8..88 I codes and kept
                                  // KB_I in use (its gains applied unless CAL_FAIL)
);
  localparam logic [2:0] PH_OFF = 3'd0, PH_PRE = 3'd1, PH_BLK = 3'd2, PH_MORE = 3'd3, PH_CALC = 3'd4;
  localparam logic [1:0] R_NONE = 2'd0, R_START = 2'd1, R_MID = 2'd2, R_END = 2'd3;

  // ---- phase and codes ----
  logic [2:0]  ph;
  logic [9:0]  cyc;          // cycles since start
  logic [4:0]  tcnt;         // edges since this block's codes loaded (blocks), or since the last P toggle
  logic [2:0]  blk;          // block 1..5
  logic [5:0]  b0q;
  logic [6:0]  i0q, icq, kbq;
  logic [4:0]  p0q;
  logic        bdir;         // band block: 1 up, 0 down
  logic        bblk;         // band block to run
  logic [4:0]  p_c;          // codes held (for the toggling phases)
  logic [5:0]  band_c;
  logic [6:0]  i_c;
  logic        fail;

  // ---- the word pipeline: read at edge j (with its role), processed at j + 1 ----
  logic [31:0] wreg;
  logic        tag_col;      // the word counts in the period's sums
  logic [1:0]  tag_role;     // drift: start, middle or end of a block
  logic [2:0]  tag_blk;

  logic        has_edge, pol1, run1_high, run1_ok;
  logic [4:0]  t1, n_h, n_l, run1_len;
  logic [5:0]  sum_h, sum_l;
  cal_word u_word (.w(wreg), .has_edge(has_edge), .t1(t1), .pol1(pol1), .sum_h(sum_h), .sum_l(sum_l),
                   .n_h(n_h), .n_l(n_l), .run1_len(run1_len), .run1_high(run1_high), .run1_ok(run1_ok));

  // ---- period sums and the rough half periods ----
  logic [15:0] s_h, s_l;     // summed lengths of complete runs
  logic [13:0] c_h, c_l;     // their counts
  logic [4:0]  h0, l0;       // first complete runs
  logic        h0_ok, l0_ok;

  // ---- drift of the block under way ----
  logic signed [6:0] prev;   // position of the last word's edge, taken back to a 0-to-1 edge
  logic signed [5:0] wblk;   // wraps
  logic [4:0]        raw_s;
  logic              pol_s;
  logic signed [6:0] pos_a, dpos, dpos1;
  logic signed [2:0] mw;     // wraps this word, -2..+2
  logic [5:0]        pt0;

  // rough half periods: the first complete runs; where only one kind has been seen, the other is taken
  // equal to it (the unwrapping needs the period within about a third; the duty is 50 +- 5 %)
  logic [4:0] h0r, l0r;
  always_comb begin
    h0r   = h0_ok ? h0 : l0;
    l0r   = l0_ok ? l0 : h0;
    pt0   = {1'b0, h0r} + {1'b0, l0r};
    pos_a = $signed({2'b00, t1}) - (pol1 ? $signed({2'b00, h0r}) : 7'sd0);
    dpos  = pos_a - prev;
    // an edge moved by more than half a rough period is the next (or the last) one: a wrap
    mw = 3'sd0;
    dpos1 = dpos;
    if ($signed({dpos1[6], dpos1}) > $signed({3'b000, pt0[5:1]})) begin
      mw = -3'sd1; dpos1 = dpos1 - $signed({1'b0, pt0});
      if ($signed({dpos1[6], dpos1}) > $signed({3'b000, pt0[5:1]})) mw = -3'sd2;
    end else if ($signed({dpos1[6], dpos1}) < -$signed({3'b000, pt0[5:1]})) begin
      mw = 3'sd1; dpos1 = dpos1 + $signed({1'b0, pt0});
      if ($signed({dpos1[6], dpos1}) < -$signed({3'b000, pt0[5:1]})) mw = 3'sd2;
    end
  end

  // ---- contrasts: wraps, raw displacement, polarity change, by sign per block ----
  // index 0: P (1 2 + / 3 4 -), 1: I (1 3 + / 2 4 -), 2: S (1..4 +), 3: B (5 +)
  logic signed [9:0]  cw [4];
  logic signed [10:0] cr [4];
  logic signed [5:0]  cp [4];

  function automatic logic signed [1:0] csign(input int x, input logic [2:0] b);
    case (x)
      0: return (b == 3'd1 || b == 3'd2) ? 2'sd1 : (b == 3'd3 || b == 3'd4) ? -2'sd1 : 2'sd0;
      1: return (b == 3'd1 || b == 3'd3) ? 2'sd1 : (b == 3'd2 || b == 3'd4) ? -2'sd1 : 2'sd0;
      2: return (b >= 3'd1 && b <= 3'd4) ? 2'sd1 : 2'sd0;
      default: return (b == 3'd5) ? 2'sd1 : 2'sd0;
    endcase
  endfunction

  // ---- the calculation ----
  logic [3:0]         cstep;
  logic               d_start, d_done, d_ovf;
  /* verilator lint_off UNUSEDSIGNAL */
  logic               d_busy;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [39:0]        d_num;
  logic [23:0]        d_den;
  logic [15:0]        d_quo;
  divu u_div (.clk(clk), .rstn(rstn), .start(d_start), .num(d_num), .den(d_den), .busy(d_busy),
              .done(d_done), .quo(d_quo), .ovf(d_ovf));

  logic [15:0]        h_fx, pt_fx;
  logic signed [25:0] c_x [4];
  logic [15:0]        a_q, k_q, kp_q;
  logic [6:0]         kb_q;
  logic               kb_neg;    // sign of (8 D5 - 2 S)
  logic               kb_bad;    // the band step measured lies outside 8..88 I codes (or overflowed)
  logic signed [16:0] kb_new;    // KB_I + dir (8 D5 - 2 S) / C_I, before its window
  logic               enough;    // P_T known to 2 %
  logic [13:0]        c_min;
  logic [6:0]         pt_int;
  logic [27:0]        crit;

  always_comb begin
    c_min  = (c_h < c_l) ? c_h : c_l;
    pt_int = pt_fx[14:8];
    crit   = 28'(c_min) * 28'(pt_int) * 28'(pt_int);
    enough = (crit >= 28'd5000);
  end

  // one contrast in 8-fraction-bit taps: C = P_T W + 256 R - H Pol
  function automatic logic signed [25:0] contrast(input logic [15:0] pt, input logic [15:0] h,
                                                  input logic signed [9:0] w, input logic signed [10:0] r,
                                                  input logic signed [5:0] p);
    return 26'($signed({10'd0, pt}) * 26'(w)) + 26'(r) * 26'sd256 - 26'($signed({10'd0, h}) * 26'(p));
  endfunction

  // the band-step numerator 8 D5 - 2 (D1 + .. + D4)
  logic signed [29:0] kb_num;
  logic [29:0]        kb_mag;
  always_comb begin
    kb_num = 30'(c_x[3]) * 30'sd8 - 30'(c_x[2]) * 30'sd2;
    kb_mag = kb_num[29] ? 30'(-kb_num) : 30'(kb_num);
  end

  always_comb
    kb_new = (kb_neg ^ !bdir) ? $signed({10'd0, kbq}) - $signed({1'b0, d_quo})
                              : $signed({10'd0, kbq}) + $signed({1'b0, d_quo});

  // ---- codes of this edge ----
  logic [5:0] band_n;
  logic [6:0] i_n;
  logic [4:0] p_n;
  logic       blk_next, pre_exit, more_exit;

  function automatic logic [6:0] clamp_i2(input logic [6:0] i);
    if (i < 7'd2)   return 7'd2;
    if (i > 7'd125) return 7'd125;
    return i;
  endfunction

  always_comb begin
    band_n   = band_c;
    i_n      = i_c;
    p_n      = p_c;
    blk_next = 1'b0;
    pre_exit = 1'b0;
    more_exit = 1'b0;
    done     = 1'b0;
    if (start) begin
      band_n = band0;
      i_n    = i0;
      p_n    = 5'd30;
    end else if (active) begin
      case (ph)
        PH_PRE: begin                              // the forced drift, both ways, 16 cycles each
          if (tcnt == 5'd15) p_n = (p_c == 5'd30) ? 5'd0 : 5'd30;
          if (h0_ok || l0_ok) pre_exit = 1'b1;
        end
        PH_MORE: begin                             // 16 more words: P +15 for 7 cycles, -15 for 8
          p_n = (tcnt < 5'd7) ? 5'd30 : 5'd0;
          if (tcnt == 5'd15) more_exit = 1'b1;
        end
        PH_BLK: if (tcnt == 5'd17) blk_next = 1'b1;
        default: ;
      endcase
      if (pre_exit) begin                        // block 1
        p_n = 5'd30;
        i_n = icq + 7'd2;
      end
      if (blk_next) begin
        case (blk)
          3'd1: begin p_n = 5'd30; i_n = icq - 7'd2; end
          3'd2: begin p_n = 5'd0;  i_n = icq + 7'd2; end
          3'd3: begin p_n = 5'd0;  i_n = icq - 7'd2; end
          3'd4: begin
            p_n = 5'd15;
            if (bblk) begin
              band_n = bdir ? b0q + 6'd1 : b0q - 6'd1;
              i_n    = bdir ? i0q - kbq : i0q + kbq;
            end else
              i_n = i0q;
          end
          default: begin p_n = 5'd15; i_n = i0q; band_n = b0q; end
        endcase
      end
      if (more_exit) begin p_n = 5'd15; i_n = i0q; band_n = b0q; end
      if (ph == PH_CALC && cstep == 4'd15) begin
        done   = 1'b1;
        band_n = b0q;
        i_n    = i0q;
        p_n    = p0q;
      end
      if (fail && ph != PH_OFF) begin
        done   = 1'b1;
        band_n = b0q;
        i_n    = i0q;
        p_n    = p0q;
      end
    end
  end
  assign ok      = !fail;
  assign {band0_q, i0_q, p0_q} = {b0q, i0q, p0q};
  assign band_ld = band_n;
  assign i_ld    = i_n;
  assign p_ld    = p_n;

  // ---- registers ----
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      ph <= PH_OFF; cyc <= '0; tcnt <= '0; blk <= '0;
      b0q <= 6'd32; i0q <= 7'd64; p0q <= 5'd15; icq <= 7'd64; kbq <= 7'd27; bdir <= 1'b1; bblk <= 1'b0;
      p_c <= 5'd15; band_c <= 6'd32; i_c <= 7'd64; fail <= 1'b0; cal_o <= 1'b0;
      wreg <= '0; tag_col <= 1'b0; tag_role <= R_NONE; tag_blk <= '0;
      s_h <= '0; s_l <= '0; c_h <= '0; c_l <= '0; h0 <= '0; l0 <= '0; h0_ok <= 1'b0; l0_ok <= 1'b0;
      prev <= '0; wblk <= '0; raw_s <= '0; pol_s <= 1'b0;
      for (int x = 0; x < 4; x++) begin cw[x] <= '0; cr[x] <= '0; cp[x] <= '0; c_x[x] <= '0; end
      cstep <= '0; d_start <= 1'b0; d_num <= '0; d_den <= '0;
      h_fx <= '0; pt_fx <= '0; a_q <= '0; k_q <= '0; kp_q <= '0; kb_q <= '0; kb_neg <= 1'b0;
      a_cal <= 16'd5530; b_cal <= 16'd1108; kikp_cal <= 16'd28836; kb_cal <= 7'd27;
      p_t <= '0; k_p <= '0; kb_bad <= 1'b0; kb_kept <= 1'b0;
    end else begin
      band_c  <= band_n;
      i_c     <= i_n;
      p_c     <= p_n;
      d_start <= 1'b0;

      if (start) begin
        ph    <= PH_PRE;
        cyc   <= '0;
        tcnt  <= '0;
        blk   <= '0;
        b0q   <= band0;
        i0q   <= i0;
        p0q   <= p0;
        icq   <= clamp_i2(i0);
        kbq   <= kb0;
        bdir  <= (band0 != 6'd63) && (i0 >= kb0);
        bblk  <= ((band0 != 6'd63) && (i0 >= kb0)) || ((band0 != 6'd0) && ({1'b0, i0} + {1'b0, kb0} <= 8'd127));
        fail  <= 1'b0;
        kb_kept <= 1'b0;
        cal_o <= 1'b1;
        s_h <= '0; s_l <= '0; c_h <= '0; c_l <= '0; h0_ok <= 1'b0; l0_ok <= 1'b0;
        for (int x = 0; x < 4; x++) begin cw[x] <= '0; cr[x] <= '0; cp[x] <= '0; end
        tag_col  <= 1'b0;
        tag_role <= R_NONE;
      end else if (!active) begin
        ph       <= PH_OFF;
        cal_o    <= 1'b0;
        tag_col  <= 1'b0;
        tag_role <= R_NONE;
      end else begin
        cyc <= (cyc == 10'd1023) ? cyc : cyc + 10'd1;

        // ---- read this edge's word, with its role ----
        wreg     <= q_tdc;
        tag_col  <= (ph == PH_PRE || ph == PH_BLK || ph == PH_MORE) && (cyc >= 10'd2);
        tag_role <= R_NONE;
        tag_blk  <= blk;
        if (ph == PH_BLK)
          tag_role <= (tcnt == 5'd1) ? R_START : (tcnt == 5'd17) ? R_END : R_MID;

        // ---- process the last edge's word ----
        if (tag_col) begin
          s_h <= s_h + 16'(sum_h);
          s_l <= s_l + 16'(sum_l);
          c_h <= c_h + 14'(n_h);
          c_l <= c_l + 14'(n_l);
          if (run1_ok && run1_high && !h0_ok)  begin h0 <= run1_len; h0_ok <= 1'b1; end
          if (run1_ok && !run1_high && !l0_ok) begin l0 <= run1_len; l0_ok <= 1'b1; end
        end
        if (tag_role != R_NONE) begin
          if (!has_edge) fail <= 1'b1;
          prev <= pos_a;
          if (tag_role == R_START) begin
            wblk  <= '0;
            raw_s <= t1;
            pol_s <= pol1;
          end else begin
            wblk <= wblk + 6'(mw);
            if (tag_role == R_END)
              for (int x = 0; x < 4; x++) begin
                logic signed [1:0] sg;
                sg = csign(x, tag_blk);
                cw[x] <= cw[x] + 10'(sg) * 10'(wblk + 6'(mw));
                cr[x] <= cr[x] + 11'(sg) * ($signed({6'd0, t1}) - $signed({6'd0, raw_s}));
                cp[x] <= cp[x] + 6'(sg) * ($signed({5'd0, pol1}) - $signed({5'd0, pol_s}));
              end
          end
        end

        // ---- phases ----
        case (ph)
          PH_PRE: begin
            tcnt <= (tcnt == 5'd15) ? 5'd0 : tcnt + 5'd1;
            if (pre_exit) begin
              ph   <= PH_BLK;
              blk  <= 3'd1;
              tcnt <= 5'd1;
            end else if (cyc >= 10'd511)
              fail <= 1'b1;                      // no complete high and low half period
          end
          PH_BLK: begin
            tcnt <= tcnt + 5'd1;
            if (blk_next) begin
              tcnt <= 5'd1;
              if (blk == 3'd5 || (blk == 3'd4 && !bblk)) begin
                ph    <= PH_CALC;
                cstep <= 4'd0;
                tcnt  <= 5'd0;
              end else
                blk <= blk + 3'd1;
            end
          end
          PH_MORE: begin
            tcnt <= tcnt + 5'd1;
            if (more_exit) begin
              ph    <= PH_CALC;
              cstep <= 4'd0;
            end
          end
          PH_CALC: begin
            case (cstep)
              4'd0: begin                         // the last word is processed this edge
                cstep <= 4'd1;
              end
              4'd1: begin                         // mean high run
                if (c_h == 14'd0 || c_l == 14'd0) begin
                  if (cyc >= 10'd495) fail <= 1'b1;
                  else begin ph <= PH_MORE; tcnt <= '0; end
                end else begin
                  d_num   <= 40'({s_h, 8'd0}) + 40'(c_h >> 1);
                  d_den   <= 24'(c_h);
                  d_start <= 1'b1;
                  cstep   <= 4'd2;
                end
              end
              4'd2: if (d_done) begin             // mean low run
                h_fx    <= d_quo;
                d_num   <= 40'({s_l, 8'd0}) + 40'(c_l >> 1);
                d_den   <= 24'(c_l);
                d_start <= 1'b1;
                cstep   <= 4'd3;
              end
              4'd3: if (d_done) begin
                pt_fx <= h_fx + d_quo;
                cstep <= 4'd4;
              end
              4'd4: begin                         // known to 2 %, else more words
                if (!enough && cyc < 10'd495) begin
                  ph   <= PH_MORE;
                  tcnt <= '0;
                end else if (pt_fx < 16'd2048 || pt_fx >= 16'd16384)
                  fail <= 1'b1;
                else
                  cstep <= 4'd5;
              end
              4'd5: begin                         // the four contrasts
                for (int x = 0; x < 4; x++) c_x[x] <= contrast(pt_fx, h_fx, cw[x], cr[x], cp[x]);
                cstep <= 4'd6;
              end
              4'd6: begin                         // a = 96 / C_P (12 fraction bits)
                if (c_x[0] <= 26'sd0 || c_x[1] <= 26'sd0 || c_x[0] >= 26'sd524288) fail <= 1'b1;
                else begin
                  d_num   <= 40'd100663296 + 40'(c_x[0] >>> 1);
                  d_den   <= 24'(c_x[0]);
                  d_start <= 1'b1;
                  cstep   <= 4'd7;
                end
              end
              4'd7: if (d_done) begin             // K_I/K_P = 7.5 C_I / C_P (12 fraction bits)
                a_q     <= d_quo;
                if (d_ovf) fail <= 1'b1;
                d_num   <= 40'(c_x[1]) * 40'd30720 + 40'(c_x[0] >>> 1);
                d_den   <= 24'(c_x[0]);
                d_start <= 1'b1;
                cstep   <= 4'd8;
              end
              4'd8: if (d_done) begin             // k_P = C_P / (960 P_T) (20 fraction bits)
                k_q     <= d_quo;
                if (d_ovf) fail <= 1'b1;
                d_num   <= (40'(c_x[0]) << 20) + 40'((24'(pt_fx) * 24'd960) >> 1);
                d_den   <= 24'(pt_fx) * 24'd960;
                d_start <= 1'b1;
                cstep   <= 4'd9;
              end
              4'd9: if (d_done) begin             // band step: |8 D5 - 2 S| / C_I
                kp_q    <= d_quo;
                if (d_ovf) fail <= 1'b1;
                kb_neg  <= kb_num[29];
                d_num   <= 40'(kb_mag) + 40'(c_x[1] >>> 1);
                d_den   <= 24'(c_x[1]);
                d_start <= 1'b1;
                cstep   <= 4'd10;
              end
              4'd10: if (d_done) begin
                // KB_true = KB_I + dir (8 D5 - 2 S) / C_I; outside its window KB_I keeps the value in use
                // (flagged: kb_kept), and the gains still apply
                kb_bad <= 1'b0;
                if (!bblk)
                  kb_q <= kbq;
                else if (d_ovf || kb_new < 17'sd8 || kb_new > 17'sd88) begin
                  kb_q   <= kbq;
                  kb_bad <= 1'b1;
                end else
                  kb_q <= 7'(kb_new);
                cstep <= 4'd11;
              end
              4'd11: begin                        // windows
                p_t <= pt_fx;
                k_p <= kp_q;
                if (kp_q < 16'd419 || kp_q > 16'd12583) fail <= 1'b1;
                if (a_q == 16'd0) fail <= 1'b1;
                if (k_q < 16'd4096) fail <= 1'b1;
                cstep <= 4'd12;
              end
              4'd12: cstep <= 4'd15;
              4'd15: begin
                kb_kept <= kb_bad && !fail;
                if (!fail) begin
                  a_cal    <= a_q;
                  b_cal    <= 16'((32'(a_q) * 32'd13107 + 32'd32768) >> 16);   // a / 5: b = a G / 8
                  kikp_cal <= k_q;
                  kb_cal   <= kb_q;
                end
                ph    <= PH_OFF;
                cal_o <= 1'b0;
              end
              default: cstep <= 4'd15;
            endcase
          end
          default: ;
        endcase

        if (fail && ph != PH_OFF) begin
          ph    <= PH_OFF;
          cal_o <= 1'b0;
          p_t   <= pt_fx;
          k_p   <= kp_q;
        end
      end
    end
endmodule
