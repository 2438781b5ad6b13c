// The ADPLL's logic, the shipped top (architecture sections 4 and 5; its ports: architecture section 2,
// the logic's row). Everything runs on
// REFB's rising edge. The TDC word and the DIVR count are stable from DIVR's edge, half a reference period
// before REFB's rising edge in lock, and feed the filter combinationally, so the new codes register on
// REFB: half a cycle of latency, the one the loop gain is sized for.
//
//   q_tdc -> tdc_decode --e_line--+--> e (saturated to +-16 by the edge counts) --> dlf --> dualpath --> P, I
//   divr  -> edge_ext  ---dir-----+         \--> acq_sync (two REFB flops) --> seq (gear)     band <-- seq
//   divr  -> div_count (Gray, two flops) --> band_search --> seq        q_tdc --> cal --> seq, gains
//   register port <-> regs: control, NSEL, presets, gains, status
//
// Reset (RSTN low) is asynchronous: every register to its default, the sequencer IDLE, the edge counts
// equal; the outputs are known from the first instant. While IDLE the codes show, combinationally from
// the registers, the PRESET register's codes when CTRL.PRESET = 1, else mid-scale (BAND 32, I 64, P 15);
// NSEL shows N - 16 always. Warm start (architecture section 5, the sequencer's preset mode; its timing is
// this module's): CTRL written with EN|PRESET at edge k, the presets (codes, integrator, gains, counts made
// equal) load at edge k + 1, and edge k + 2 is the first filter update (cycle 0).
// Gains in use: the calibrated ones once a calibration has succeeded, unless GAIN_OVR; else the GAIN
// registers (also after CAL_FAIL, and always in the warm start). The integrator holds s (not a raw sum of
// errors), so a gain written while locked changes only later increments.
module adpll_logic (
  input  logic        refb,        // logic clock, REFB (REF inverted), 250 MHz; everything is on its rising edge
  input  logic        divr,        // retimed divider output: edge counter (Gray-coded count crosses to REFB)
  input  logic        rstn,        // asynchronous reset, active low: registers to their defaults, sequencer idle
  input  logic [31:0] q_tdc,       // TDC thermometer (sense-amp flops; stable from DIVR's edge; in CAL mode clocked by REF)
  // register port: synchronous on refb
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,   // combinational read of reg_addr
  // codes to the analog blocks (through the code buffers)
  output logic [5:0]  band,
  output logic [6:0]  icode,
  output logic [4:0]  pcode,       // 0..30, 15 = centre
  output logic [3:0]  nsel,        // N - 16
  output logic        cal,         // 1: TDC in calibration mode (DCO down the line, flops clocked by REF)
  output logic        lock,        // the sequencer's LOCK, low at once while the watchdog sees REF lost
  output logic        cal_fail,
  output logic        ref_lost,    // STATUS.REF_LOST (design review R26): sticky, or the watchdog's live flag
  output logic        out_en,      // CLKOUT's enable, to the clock gate through its code buffer: LOCK or CTRL.OUT_ON
  // observation (benches)
  output logic signed [6:0] e_q,   // error the filter used at the last update
  output logic signed [1:0] q_q,   // quantizer output at the last update
  output logic        sat_q,       // e saturated at the last update
  output logic [2:0]  state        // sequencer state: 0 IDLE, 1 SEARCH, 2 ACQ, 3 CAL, 4 TRACK (LOCK is a flag in TRACK)
);
  // ---- the reference watchdog (design review R26): DIVR-clocked, rtl/ref_wdog.sv ----
  logic               lock_q;      // the sequencer's LOCK (REFB domain)
  logic               wd_lost;     // REF lost, DIVR domain: gates LOCK at once
  logic               wd_lost_s;   // the same through two REFB flops: the sequencer and REF_LOST's sticky bit
  logic               slip_en;     // TRACK with LOCK high (design review R25)
  ref_wdog u_wdog (.refb(refb), .divr(divr), .rstn(rstn), .locked(lock_q), .lost(wd_lost), .lost_s(wd_lost_s));

  // ---- registers ----
  logic               en, preset, gain_ovr, out_on, nsel_err;
  logic [4:0]         nsel_n;
  logic [5:0]         pre_band;
  logic [6:0]         pre_i;
  logic [4:0]         pre_p;
  logic signed [15:0] pre_s;
  logic [15:0]        p_t, k_p;
  logic               kb_kept;     // the last calibration kept KB_I (band step outside 8..88): STATUS bit 24
  logic               preset_n, gain_ovr_n;          // the registers after this edge
  logic [5:0]         pre_band_n;
  logic [6:0]         pre_i_n;
  logic [4:0]         pre_p_n;
  logic [15:0]        reg_a_n, reg_b_n, reg_kikp_n;
  logic [6:0]         reg_kb_n;
  // the sequencer's and the calibration's values after this edge, and the code registers' parts
  logic               use_cal_n;
  logic [15:0]        a_cal_n, b_cal_n, kikp_cal_n;
  logic [6:0]         kb_cal_n;
  logic [2:0]         state_n;
  logic [5:0]         band_n;
  logic [4:0]         p_d;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]         i_d;        // (the code register takes its two parts, the correction last)
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]         i_cor, i_dx;
  logic               i_cor_sel;
  logic [17:0]        codes_n;

  regs u_regs (
    .clk(refb), .rstn(rstn), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .en(en), .preset(preset), .gain_ovr(gain_ovr), .out_on(out_on), .nsel_n(nsel_n), .nsel_err(nsel_err),
    .pre_band(pre_band), .pre_i(pre_i), .pre_p(pre_p), .pre_s(pre_s),
    .preset_n(preset_n), .gain_ovr_n(gain_ovr_n), .pre_band_n(pre_band_n), .pre_i_n(pre_i_n),
    .pre_p_n(pre_p_n), .reg_a_n(reg_a_n), .reg_b_n(reg_b_n), .reg_kikp_n(reg_kikp_n), .reg_kb_n(reg_kb_n),
    .st_lock(lock), .st_cal_fail(cal_fail), .st_state(state), .st_band(band), .st_i(icode), .st_p(pcode),
    .st_kb_kept(kb_kept), .st_ref_lost_s(wd_lost_s), .st_ref_lost_now(wd_lost), .ref_lost(ref_lost), .st_out_en(out_en),
    .st_pt(p_t), .st_kp(k_p));

  // ---- initial codes: preset or mid-scale ----
  function automatic logic [17:0] init_codes(input logic pr, input logic [5:0] b, input logic [6:0] i,
                                             input logic [4:0] p);
    return pr ? {b, i, (p > 5'd30) ? 5'd30 : p} : {6'd32, 7'd64, 5'd15};
  endfunction
  logic [5:0]         init_band;
  logic [6:0]         init_i;
  logic [4:0]         init_p;
  logic signed [23:0] init_s;
  always_comb begin
    {init_band, init_i, init_p} = init_codes(preset, pre_band, pre_i, pre_p);
    init_s = preset ? {pre_s, 8'd0} : '0;   // 8 to 16 fraction bits
  end

  // ---- phase error ----
  logic signed [6:0] e;
  logic [2:0]        ha, hb;       // the word's count c = a + b (0..32), the 16-tap halves' counts one-hot
  logic [7:0]        la, lb;       // in parts: a div 8, a mod 8, b div 8, b mod 8 (rtl/tdc_decode.sv)
  logic              sat, q0, all1, ge2;
  logic [1:0]        dir;
  logic              ext_run;

  logic f_valid, f_sat, f_late;
  tdc_decode u_dec (.q(q_tdc), .ha(ha), .la(la), .hb(hb), .lb(lb), .q0(q0), .all1(all1), .ge2(ge2));
  logic              fresh;
  logic              slip;
  edge_ext   u_ext (.refb(refb), .divr(divr), .run(ext_run), .slip(slip), .dir(dir), .fresh(fresh));

  // The counts' difference first; with equal counts the word, unless no DIVR edge came in this cycle
  // (DIVR has just moved later across REFB's edge: the word is the last cycle's, from the other side of
  // that edge, rtl/edge_ext.sv), when the reading keeps the direction of the last saturated readings, as
  // REF's falling edge in the line does (rtl/tdc_decode.sv). With this and the decoder's rule the
  // saturated detector turns at one point only, REFB's edge, the same for the counts and the word; a
  // single wrong flag there made the gear turn and hold DIVR at that edge (second review, case 3).
  // In terms of the code: dir = 01 (REF's count leads: DIVR late) 32, dir = 11 (DIVR's count leads: DIVR
  // early) 0; else, with no fresh word, 32 or 0 by f_late; else the word by the decoder's rules
  // (rtl/tdc_decode.sv), REF's falling edge taking f_late's direction, the amb_late of those rules. Every
  // forced reading is an end, 0 or 32 (e = -16 or +16), and forced or all ones is saturated. Timing: the
  // flags that force come from shallow logic, so the count, the last to settle, passes one gate.
  // Slip (design review R25): in TRACK with LOCK high (slip_en) a word inside the line (q0, not all ones)
  // is read whatever the counts say: a difference of one there is a missing or extra reference edge,
  // which edge_ext takes into its offset at this edge (slip), and a word from no fresh DIVR edge is the
  // last cycle's (an extra REFB edge: a runt), read again. A missing REF pulse costs one update and a
  // runt one more; lock holds. A real loss of lock reaches the line's ends first (8 saturated updates).
  logic frc, frc_hi;
  /* verilator lint_off UNUSEDSIGNAL */   // the parts' zero digits carry no binary bit
  function automatic logic [6:0] cnt_bin(input logic [2:0] h, input logic [7:0] l);   // 8 h + l, binary
    return {2'b00, h[2], h[1], l[7] | l[6] | l[5] | l[4], l[7] | l[6] | l[3] | l[2], l[7] | l[5] | l[3] | l[1]};
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */
  always_comb begin
    logic cnt_eq;
    logic inl;
    cnt_eq = (dir != 2'b01) && (dir != 2'b11);
    inl    = slip_en && q0 && !all1;
    frc    = !q0 || (!inl && (!cnt_eq || !fresh));
    slip   = inl && !cnt_eq;
    frc_hi = (dir == 2'b01) || (cnt_eq && f_late && (!fresh || (!q0 && ge2)));
    e      = frc ? (frc_hi ? 7'sd16 : -7'sd16) : 7'(cnt_bin(ha, la) + cnt_bin(hb, lb)) - 7'sd16;
    sat    = frc || all1;
  end

  acq_sync u_sync (.clk(refb), .rstn(rstn), .run(ext_run), .sat(sat), .late(!e[6]),
                   .f_valid(f_valid), .f_sat(f_sat), .f_late(f_late));

  // ---- band search ----
  logic [7:0] div_cnt;
  logic [5:0] srch_band;
  logic       srch_start, srch_done;
  div_count   u_cnt (.clk(refb), .divr(divr), .rstn(rstn), .cnt(div_cnt));
  band_search u_srch (.clk(refb), .rstn(rstn), .start(srch_start), .active(state == 3'd1),
                      .cnt(div_cnt), .band_ld(srch_band), .done(srch_done));

  // ---- calibration ----
  logic [15:0] a_use, b_use, kikp_use, b_acq, b_dlf;
  logic [6:0]  kb_use, kb_base;
  logic [5:0]  cal_band, cal_b0;
  logic [6:0]  cal_i, cal_i0;
  logic [4:0]  cal_p, cal_p0;
  logic        cal_start, cal_done, cal_ok;
  logic [5:0]  band_q;
  logic [6:0]  i_q;
  logic [4:0]  p_q;
  cal u_cal (.clk(refb), .rstn(rstn), .start(cal_start), .active(state == 3'd3),
             .band0(band_q), .i0(i_q), .p0(p_q), .kb0(kb_base), .q_tdc(q_tdc),
             .band_ld(cal_band), .i_ld(cal_i), .p_ld(cal_p), .cal_o(cal), .done(cal_done), .ok(cal_ok),
             .band0_q(cal_b0), .i0_q(cal_i0), .p0_q(cal_p0),
             .a_cal_n(a_cal_n), .b_cal_n(b_cal_n), .kikp_cal_n(kikp_cal_n), .kb_cal_n(kb_cal_n), .p_t(p_t), .k_p(k_p),
             .kb_kept(kb_kept));

  // ---- gains in use ----
  // The calibrated gains where use_cal and not GAIN_OVR, else the GAIN registers. Timing: they head the
  // filter's and the hand-over's register-only chains, so they are registers themselves, loaded with the
  // same choice made of the sources' values after this edge (an exact copy of the choice: every source
  // is a register, and the reset values agree). kb_use: rtl/seq.sv (each direction's step).
  // and the products of the gains that head those chains: 10 a (the hand-over's residual), a + b (16
  // fraction bits; acquisition's b eight times as below), registered the same way; each is formed for
  // both sources and the choice (late: calibration's start follows the quantizer) comes last
  logic [19:0] a10_use;
  logic [20:0] ab_use, ab_acq, ab_dlf;
  function automatic logic [15:0] b_times8(input logic [15:0] bb);
    return (bb[15:13] != 3'd0) ? 16'hFFFF : {bb[12:0], 3'd0};
  endfunction
  function automatic logic [61:0] gain_prods(input logic [15:0] a, input logic [15:0] b);
    return {{1'b0, a, 3'd0} + {3'd0, a, 1'd0},           // 10 a
            {1'b0, a, 4'd0} + {5'd0, b},                 // a + b
            {1'b0, a, 4'd0} + {5'd0, b_times8(b)}};      // a + 8 b
  endfunction
  logic [61:0] prods_cal, prods_reg;
  logic        cal_use_n;
  always_comb begin
    prods_cal = gain_prods(a_cal_n, b_cal_n);
    prods_reg = gain_prods(reg_a_n, reg_b_n);
    cal_use_n = use_cal_n && !gain_ovr_n;
  end
  always_ff @(posedge refb or negedge rstn)
    if (!rstn) begin
      a_use    <= 16'd5530;
      b_use    <= 16'd1108;
      kikp_use <= 16'd28836;
      kb_base  <= 7'd27;
      a10_use  <= 20'd55300;
      ab_use   <= 21'd89588;            // 5530 * 16 + 1108
      ab_acq   <= 21'd97344;            // 5530 * 16 + 8 * 1108
    end else begin
      {a10_use, ab_use, ab_acq} <= cal_use_n ? prods_cal : prods_reg;
      a_use    <= cal_use_n ? a_cal_n : reg_a_n;
      b_use    <= cal_use_n ? b_cal_n : reg_b_n;
      kikp_use <= cal_use_n ? kikp_cal_n : reg_kikp_n;
      kb_base  <= cal_use_n ? kb_cal_n   : reg_kb_n;
    end
  always_comb begin
    // acquisition's linear loop: the integral gain eight times (rtl/seq.sv, ACQ)
    b_acq    = b_times8(b_use);
    b_dlf    = (state == 3'd2) ? b_acq : b_use;
    ab_dlf   = (state == 3'd2) ? ab_acq : ab_use;
  end

  // ---- filter and dual path ----
  logic signed [11:0] yi;
  logic signed [23:0] s_q, s_ld;
  logic signed [1:0]  q;
  logic               qp, qm, qp_dp, qm_dp;
  logic [4:0]         p_ld, p_f;
  logic [6:0]         i_ld;
  logic [2:0]         hup, hdn;
  logic               hoa, ho_neg;
  logic [15:1]        ho_pos, ho_ngt;
  logic [1:0]         dp_mode;
  logic               s_load, s_hold;

  dlf u_dlf (
    .clk(refb), .rstn(rstn), .load(s_load), .hold(s_hold), .s_init(s_ld), .ha(ha), .la(la), .hb(hb), .lb(lb), .frc(frc), .frc_hi(frc_hi), .i_q(i_q),
    .a(a_use), .b(b_dlf), .ab(ab_dlf), .kikp(kikp_use), .q(q), .qp(qp), .qm(qm), .qp_dp(qp_dp), .qm_dp(qm_dp), .p_f(p_f), .yi(yi), .s_q(s_q));
  dualpath u_dp (
    .clk(refb), .rstn(rstn), .mode(dp_mode), .p_ld(p_ld), .i_ld(i_ld), .qp(qp_dp), .qm(qm_dp), .p_f(p_f),
    .hup(hup), .hdn(hdn), .kb(kb_use), .hoa(hoa), .ho_neg(ho_neg), .ho_pos(ho_pos), .ho_ngt(ho_ngt),
    .p_q(p_q), .i_q(i_q), .p_d(p_d), .i_d(i_d), .cor(i_cor_sel), .i_cor(i_cor), .i_dx(i_dx));

  // ---- sequencer ----
  seq u_seq (
    .clk(refb), .rstn(rstn), .en(en), .preset(preset), .gain_ovr(gain_ovr),
    .init_band(init_band), .init_i(init_i), .init_p(init_p), .init_s(init_s), .kb_base(kb_base), .a10_g(a10_use), .kikp_g(kikp_use),
    .kb_use(kb_use),
    .e(e), .ha(ha), .la(la), .hb(hb), .lb(lb), .frc(frc), .frc_hi(frc_hi), .sat(sat), .f_valid(f_valid), .f_sat(f_sat), .f_late(f_late),
    .i_q(i_q), .p_q(p_q), .q(q), .qp(qp), .qm(qm),
    .srch_band(srch_band), .srch_done(srch_done), .srch_start(srch_start),
    .cal_band(cal_band), .cal_i(cal_i), .cal_p(cal_p), .cal_done(cal_done), .cal_ok(cal_ok),
    .cal_start(cal_start), .cal_b0(cal_b0), .cal_i0(cal_i0), .cal_p0(cal_p0), .ref_lost(wd_lost_s), .slip_en(slip_en),
    .state(state), .band_q(band_q), .dp_mode(dp_mode), .p_ld(p_ld), .i_ld(i_ld),
    .hup(hup), .hdn(hdn), .hoa(hoa), .ho_neg(ho_neg), .ho_pos(ho_pos), .ho_ngt(ho_ngt),
    .s_load(s_load), .s_hold(s_hold), .s_ld(s_ld), .ext_run(ext_run), .lock(lock_q), .cal_fail(cal_fail),
    .use_cal_n(use_cal_n), .state_n(state_n), .band_n(band_n),
    .e_q(e_q), .q_q(q_q), .sat_q(sat_q));

  // ---- outputs: while IDLE the codes show the initial codes, else the code registers ----
  // Timing: each code has 400 ps from REFB's edge to the code buffers, so the codes come from registers
  // of their own, loaded with the same choice made of the values after this edge (state, the code
  // registers, PRESET and its codes): a copy of the choice, exact at every edge and in reset.
  always_ff @(posedge refb or negedge rstn)
    if (!rstn) begin
      band  <= 6'd32;
      icode <= 7'd64;
      pcode <= 5'd15;
    end else begin
      {band, pcode} <= {codes_n[17:12], codes_n[4:0]};
      icode <= (i_cor_sel && state_n != 3'd0) ? i_cor : codes_n[11:5];   // the correction, last
    end
  assign codes_n = (state_n == 3'd0) ? init_codes(preset_n, pre_band_n, pre_i_n, pre_p_n) : {band_n, i_dx, p_d};
  assign nsel = 4'(nsel_n - 5'd16);

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_ok;
  assign unused_ok = nsel_err ^ (^s_q) ^ (^yi);   // s_q, yi (the filter's rounded output): read by the benches
  /* verilator lint_on UNUSEDSIGNAL */
  // CLKOUT's enable (design review R27): LOCK, or the register's override for bring-up and test. The
  // clock gate (cells/clkgate.sch) takes it through two DCO-clocked flops, so a change at any instant
  // opens or closes CLKOUT only on whole DCO periods.
  assign out_en = lock | out_on;
  // LOCK: the sequencer's, gated by the watchdog's DIVR-side flag, since REFB stops with REF (R26)
  assign lock   = lock_q && !wd_lost;
endmodule
