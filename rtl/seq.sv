// Sequencer: the loop's states, the band register, what the code registers do each edge, the acquisition
// gear, lock detection, loss of lock and the band hand-over (architecture section 5).
//
//   IDLE   (0) EN = 0: the codes load, every edge, the PRESET register's codes (CTRL.PRESET = 1) or
//              mid-scale (BAND 32, I 64, P 15), the integrator its preset or 0; the edge counts are held
//              equal. EN = 1 leaves IDLE at the next edge: to TRACK with PRESET (the warm start: codes,
//              integrator and gains loaded at that edge, the first filter update at the edge after, the
//              timing of the interface), else to SEARCH.
//   SEARCH (1) band search (rtl/band_search.sv) with I = 64, P = 15; then ACQ on the band found.
//   ACQ    (2) acquisition with the gains in use (the registers' before calibration): while Q's
//              synchronised flags (rtl/acq_sync.sv) show the error saturated, the gear: P at +-15, I one
//              step a cycle toward the error, the integrator frozen, with the turns below; once they show
//              REF's edge inside the line, the linear loop on the combinational word, its integral gain b
//              eight times (rtl/adpll_logic.sv: the frequency the gear leaves a code or two off is taken
//              into s in tens of cycles, not the hundred of the tracking loop's zero at a tenth of its
//              bandwidth). After 16 quiet cycles (flags and word inside the line, |e| <= 4, q = 0) the DCO
//              is within the proportional span: to CAL the first time (unless GAIN_OVR), else to TRACK.
//              Back to SEARCH when the gear pushes I against an end for 8 cycles or acquisition takes
//              over 1024 cycles (4 us): the band is wrong.
//   CAL    (3) gain calibration (rtl/cal.sv), the loop open; then ACQ from the codes it started on (the
//              phase is lost while the DCO runs on its own, the frequency is not).
//   TRACK  (4) the linear loop. LOCK after 32 consecutive cycles with |e| <= 2 and q = 0. Loss of lock only
//              after 8 consecutive saturated cycles: with LOCK high, LOCK falls and the sequencer returns to
//              SEARCH; before LOCK first rises, a cold start returns to ACQ, while a warm start (PRESET)
//              keeps the linear loop, which is how the benches drive it through saturation.
// EN = 0 returns to IDLE from any state.
//
// Band hand-over (design review R8), in TRACK with LOCK high and in ACQ's linear loop: when an update
// takes I to 112 or above (below band 63), BAND steps up by one and I down by KB_I in the same edge; at 16
// or below (above band 0), BAND down and I up by KB_I. The integrator is untouched and gives nothing
// back, so the frequency is kept to the band step's error in I codes; LOCK stays. Hysteresis: I lands
// KB_I inside the threshold it passed (85 or 43 with KB_I = 27), 69 codes from the other one, and a
// hand-over is followed by 16 cycles without another.
module seq (
  input  logic               clk,        // REFB
  input  logic               rstn,       // asynchronous reset: IDLE
  // registers
  input  logic               en,
  input  logic               preset,
  input  logic               gain_ovr,
  input  logic [5:0]         init_band,  // codes shown and loaded in IDLE
  input  logic [6:0]         init_i,
  input  logic [4:0]         init_p,
  input  logic signed [23:0] init_s,     // integrator preset, 16 fraction bits
  input  logic [6:0]         kb_use,     // band step in I codes, in use
  // error
  input  logic signed [6:0]  e,          // combinational error (decoder and count extension)
  input  logic               sat,        // e saturated
  input  logic               f_valid,    // synchronised flags (rtl/acq_sync.sv)
  input  logic               f_sat,
  input  logic               f_late,
  // the codes' state
  input  logic [6:0]         i_q,
  input  logic signed [1:0]  q,
  input  logic [6:0]         i_nxt,
  // band search
  input  logic [5:0]         srch_band,
  input  logic               srch_done,
  output logic               srch_start,
  // calibration
  input  logic [5:0]         cal_band,
  input  logic [6:0]         cal_i,
  input  logic [4:0]         cal_p,
  input  logic               cal_done,
  input  logic               cal_ok,
  output logic               cal_start,
  // controls
  output logic [2:0]         state,
  output logic [5:0]         band_q,
  output logic [1:0]         dp_mode,    // rtl/dualpath.sv: 0 HOLD, 1 LOAD, 2 FILTER
  output logic [4:0]         p_ld,
  output logic [6:0]         i_ld,
  output logic signed [7:0]  i_adj,
  output logic               s_load,
  output logic               s_hold,
  output logic signed [23:0] s_ld,
  output logic               ext_run,    // edge counts running (ACQ, TRACK)
  output logic               lock,
  output logic               cal_fail,
  output logic               use_cal,    // the calibrated gains are in use (unless GAIN_OVR)
  output logic signed [6:0]  e_q,
  output logic signed [1:0]  q_q,
  output logic               sat_q
);
  localparam logic [2:0] S_IDLE = 3'd0, S_SEARCH = 3'd1, S_ACQ = 3'd2, S_CAL = 3'd3, S_TRACK = 3'd4;
  localparam logic [1:0] M_HOLD = 2'd0, M_LOAD = 2'd1, M_FILTER = 2'd2;

  logic [2:0]  state_n;
  logic [5:0]  band_n;
  logic        warm;          // entered TRACK by PRESET and LOCK has not risen since
  logic        cal_tried;     // calibration has run since the last IDLE
  logic [5:0]  quiet_cnt;     // lock detector: consecutive quiet cycles (TRACK), settled cycles (ACQ)
  logic [3:0]  sat_cnt;       // consecutive saturated cycles (TRACK), gear pushing at an end (ACQ)
  logic [9:0]  acq_cnt;       // cycles in ACQ
  logic [3:0]  ho_hold;       // cycles before another hand-over may come
  logic        acq_dir;       // direction of the last saturated error in ACQ (1: late)
  logic        acq_dir_v;     // a saturated error seen since entering ACQ
  logic [6:0]  i_rev;         // I after the last reversal (at entry: the entry code)
  logic        acq_turned;    // a turn since entering ACQ
  logic [1:0]  brk;           // cycles of the brake after a turn
  logic [2:0]  pwin;          // cycles after a brake with P alone
  logic [1:0]  gshift;        // the gear's rate: an I step every 2^gshift cycles

  // ---- hand-over test on this edge's filter update ----
  logic ho_up, ho_dn, ho_en;
  always_comb begin
    ho_up = (i_nxt >= 7'd112) && (band_q != 6'd63) && (ho_hold == 4'd0);
    ho_dn = (i_nxt <= 7'd16) && (band_q != 6'd0) && (ho_hold == 4'd0);
  end

  // ---- gear ----
  // I steps once a cycle toward the saturated error. Where the error's sign turns (the phase has
  // crossed the line with the frequency overshot by as much as the gear slewed it, the two flops' delay
  // included), I goes back: at the first turn to the code it entered acquisition with (the frequency
  // band search or calibration left: the gear only slewed it to move the phase), at later turns to
  // halfway between its code now and its code after the last turn, since the phase's path between two
  // turns is symmetric about the point where its velocity is zero, so that midpoint is the code of the
  // right frequency, P's +-15 aside. Without it the gear is a bang-bang loop whose flops' delay outweighs
  // P's damping: the tt model's acquisitions rang for 300 and 420 cycles (the logic's design failure,
  // model run of the cold start at N = 26).
  // The turn is seen two cycles late (the flags' flops), while the phase runs on past the line at the
  // overshot frequency: so I first brakes, two cycles at the mirror code 2 T - I (T the code of the
  // turn), P centred, taking back that run, then holds T two cycles while fresh flags come through;
  // for six cycles more the gear moves P alone, which brings in the phase a delayed turn leaves just
  // outside the line without setting the frequency off again. After each turn the gear steps I at half
  // its rate (once a cycle, then every 2, 4 and 8 cycles), so that the legs shrink where the phase keeps
  // crossing a short line in less than a cycle (the CAL_FAIL case's 102 ps line at 4 GHz rang for 1024
  // cycles between I = 61 and 71 without it).
  logic [6:0] i_gear, i_mid, i_mirror;
  logic       gear_end;       // the gear would push I past an end
  logic       gear_turn;      // the saturated error's sign turned
  logic [8:0] mir;
  logic       gear_slow;      // no I step this cycle: the gear's rate halves at each turn
  logic       brake;          // the turn came with I more than a code from T
  always_comb begin
    gear_end  = f_late ? (i_q == 7'd127) : (i_q == 7'd0);
    gear_turn = acq_dir_v && (f_late != acq_dir);
    i_mid     = acq_turned ? 7'(({1'b0, i_q} + {1'b0, i_rev} + 8'd1) >> 1) : i_rev;
    mir       = {1'b0, i_mid, 1'b0} - {2'b00, i_q};          // 2 T - I, from -127 to 254
    if (mir[8])              i_mirror = 7'd0;
    else if (mir > 9'd127)   i_mirror = 7'd127;
    else                     i_mirror = 7'(mir);
    gear_slow = (gshift == 2'd1 && acq_cnt[0]) || (gshift == 2'd2 && acq_cnt[1:0] != 2'd0) ||
                (gshift == 2'd3 && acq_cnt[2:0] != 3'd0);
    brake = (mir > {2'b00, i_q} + 9'd1) || ({2'b00, i_q} > mir + 9'd1);   // some velocity to take back
    if (gear_turn)   i_gear = i_mirror;
    else if (gear_end || pwin != 3'd0 || gear_slow) i_gear = i_q;
    else if (f_late) i_gear = i_q + 7'd1;
    else             i_gear = i_q - 7'd1;
  end

  // ---- next state and the controls of this edge ----
  logic quiet_lock, quiet_acq, gear_on, lin_acq;
  always_comb begin
    state_n    = state;
    band_n     = band_q;
    dp_mode    = M_HOLD;
    p_ld       = 5'd15;
    i_ld       = 7'd64;
    i_adj      = 8'sd0;
    s_load     = 1'b0;
    s_hold     = 1'b1;
    s_ld       = '0;
    srch_start = 1'b0;
    cal_start  = 1'b0;
    ho_en      = 1'b0;
    gear_on    = 1'b0;
    lin_acq    = 1'b0;
    quiet_lock = (e <= 7'sd2) && (e >= -7'sd2) && (q == 2'sd0);
    quiet_acq  = f_valid && !f_sat && !sat && (q == 2'sd0) && (e <= 7'sd4) && (e >= -7'sd4);

    case (state)
      S_IDLE: begin
        dp_mode = M_LOAD;
        p_ld    = init_p;
        i_ld    = init_i;
        s_load  = 1'b1;
        s_ld    = init_s;
        band_n  = init_band;
        if (en) begin
          if (preset) state_n = S_TRACK;
          else begin
            state_n    = S_SEARCH;
            srch_start = 1'b1;
            band_n     = srch_band;
            i_ld       = 7'd64;
            p_ld       = 5'd15;
            s_ld       = '0;
          end
        end
      end

      S_SEARCH: begin
        dp_mode = M_LOAD;              // I 64, P 15
        s_load  = 1'b1;                // integrator 0
        band_n  = srch_band;
        if (srch_done) state_n = S_ACQ;
      end

      S_ACQ: begin
        if (brk == 2'd3 || brk == 2'd1) begin
          dp_mode = M_HOLD;            // the mirror code's second cycle, T's second cycle
        end else if (brk == 2'd2) begin
          dp_mode = M_LOAD;            // T
          p_ld    = 5'd15;
          i_ld    = i_rev;
        end else if (!f_valid) begin
          dp_mode = M_HOLD;            // flags not yet through their flops
        end else if (f_sat) begin
          gear_on = 1'b1;
          dp_mode = M_LOAD;
          p_ld    = (gear_turn && brake) ? 5'd15 : f_late ? 5'd30 : 5'd0;
          i_ld    = i_gear;
        end else begin
          lin_acq = 1'b1;
          dp_mode = M_FILTER;
          s_hold  = 1'b0;
          ho_en   = 1'b1;
        end
        if (quiet_acq && quiet_cnt == 6'd15) begin
          if (!gain_ovr && !cal_tried) begin
            state_n   = S_CAL;
            cal_start = 1'b1;
            band_n    = cal_band;      // first calibration codes
            dp_mode   = M_LOAD;
            p_ld      = cal_p;
            i_ld      = cal_i;
            s_hold    = 1'b1;
            ho_en     = 1'b0;
          end else
            state_n = S_TRACK;
        end
        if ((gear_on && gear_end && !gear_turn && sat_cnt == 4'd7) || acq_cnt == 10'd1023) begin
          state_n    = S_SEARCH;
          srch_start = 1'b1;
          band_n     = srch_band;
          dp_mode    = M_LOAD;
          p_ld       = 5'd15;
          i_ld       = 7'd64;
          s_load     = 1'b1;
          ho_en      = 1'b0;
        end
      end

      S_CAL: begin
        dp_mode = M_LOAD;
        p_ld    = cal_p;
        i_ld    = cal_i;
        band_n  = cal_band;
        if (cal_done) state_n = S_ACQ;   // cal_band, cal_i, cal_p are then the codes it started on
      end

      S_TRACK: begin
        dp_mode = M_FILTER;
        s_hold  = 1'b0;
        ho_en   = lock;
        if (sat && sat_cnt == 4'd7) begin
          if (lock) begin
            state_n    = S_SEARCH;
            srch_start = 1'b1;
            band_n     = srch_band;
            dp_mode    = M_LOAD;
            p_ld       = 5'd15;
            i_ld       = 7'd64;
            s_load     = 1'b1;
            s_ld       = '0;
            ho_en      = 1'b0;
          end else if (!warm)
            state_n = S_ACQ;
        end
      end

      default: state_n = S_IDLE;
    endcase

    if (ho_en && dp_mode == M_FILTER) begin
      if (ho_up) begin
        band_n = band_q + 6'd1;
        i_adj  = -8'(kb_use);
      end else if (ho_dn) begin
        band_n = band_q - 6'd1;
        i_adj  = 8'(kb_use);
      end
    end

    if (!en && state != S_IDLE) begin
      state_n    = S_IDLE;
      srch_start = 1'b0;
      cal_start  = 1'b0;
    end
  end

  // ---- registers ----
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      state     <= S_IDLE;
      band_q    <= 6'd32;
      ext_run   <= 1'b0;
      warm      <= 1'b0;
      cal_tried <= 1'b0;
      quiet_cnt <= '0;
      sat_cnt   <= '0;
      acq_cnt   <= '0;
      ho_hold   <= '0;
      acq_dir   <= 1'b0;
      acq_dir_v <= 1'b0;
      acq_turned <= 1'b0;
      brk       <= '0;
      pwin      <= '0;
      gshift    <= '0;
      i_rev     <= 7'd64;
      lock      <= 1'b0;
      cal_fail  <= 1'b0;
      use_cal   <= 1'b0;
      e_q       <= '0;
      q_q       <= '0;
      sat_q     <= 1'b0;
    end else begin
      state   <= state_n;
      band_q  <= band_n;
      ext_run <= (state_n == S_ACQ) || (state_n == S_TRACK);

      // counters, cleared on every change of state
      if (state_n != state) begin
        quiet_cnt <= '0;
        sat_cnt   <= '0;
        acq_cnt   <= '0;
      end else if (state == S_TRACK) begin
        quiet_cnt <= quiet_lock ? ((quiet_cnt == 6'd32) ? quiet_cnt : quiet_cnt + 6'd1) : 6'd0;
        sat_cnt   <= sat ? ((sat_cnt == 4'd8) ? sat_cnt : sat_cnt + 4'd1) : 4'd0;
      end else if (state == S_ACQ) begin
        quiet_cnt <= quiet_acq ? quiet_cnt + 6'd1 : 6'd0;
        sat_cnt   <= (gear_on && gear_end && !gear_turn) ? sat_cnt + 4'd1 : 4'd0;
        acq_cnt   <= acq_cnt + 10'd1;
      end

      // gear bookkeeping
      if (state_n == S_ACQ && state != S_ACQ) begin
        acq_dir_v  <= 1'b0;
        acq_turned <= 1'b0;
        i_rev      <= (state == S_CAL) ? cal_i : (state == S_SEARCH) ? 7'd64 : i_q;
        brk        <= '0;
        pwin       <= '0;
        gshift     <= '0;
      end else if (brk != 2'd0) begin
        brk <= brk - 2'd1;
        if (brk == 2'd1) pwin <= 3'd6;
      end else begin
        if (pwin != 3'd0) pwin <= pwin - 3'd1;
        if (gear_on) begin
          acq_dir   <= f_late;
          acq_dir_v <= 1'b1;
          if (gear_turn) begin
            i_rev      <= i_mid;
            acq_turned <= 1'b1;
            brk        <= brake ? 2'd3 : 2'd0;
            if (gshift != 2'd3) gshift <= gshift + 2'd1;
          end
        end
      end

      if (ho_en && dp_mode == M_FILTER && (ho_up || ho_dn)) ho_hold <= 4'd15;
      else if (ho_hold != 4'd0)                             ho_hold <= ho_hold - 4'd1;

      // LOCK
      if (state_n != S_TRACK)                                  lock <= 1'b0;
      else if (state == S_TRACK && quiet_lock && quiet_cnt == 6'd31) lock <= 1'b1;

      if (state == S_IDLE)                       warm <= en && preset;
      else if (lock)                             warm <= 1'b0;

      // calibration bookkeeping
      if (state == S_IDLE) begin
        cal_tried <= 1'b0;
        use_cal   <= 1'b0;
      end else if (cal_start) begin
        cal_tried <= 1'b1;
        use_cal   <= 1'b0;
        cal_fail  <= 1'b0;
      end else if (state == S_CAL && cal_done) begin
        use_cal  <= cal_ok;
        cal_fail <= !cal_ok;
      end

      // observation: what the last update used
      if (state == S_TRACK || lin_acq) begin
        e_q   <= e;
        q_q   <= q;
        sat_q <= sat;
      end else if (gear_on) begin
        e_q   <= f_late ? 7'sd16 : -7'sd16;
        q_q   <= gear_end ? 2'sd0 : (f_late ? 2'sd1 : -2'sd1);
        sat_q <= 1'b1;
      end else begin
        e_q   <= '0;
        q_q   <= '0;
        sat_q <= 1'b0;
      end
    end
endmodule
