// The ADPLL's logic, the shipped top (architecture sections 4 and 5; ports of the interface between the
// parts, section 1). Everything runs on REFB's rising edge. The TDC word and the DIVR count are stable
// from DIVR's edge, half a reference period before REFB's rising edge in lock, and feed the filter
// combinationally, so the new codes register on REFB: half a cycle of latency, the one the loop gain is
// sized for.
//
//   q_tdc -> tdc_decode --e_line--+--> e (saturated to +-16 by the edge counts) --> dlf --> dualpath --> P, I
//   divr  -> edge_ext  ---dir-----+         \--> acq_sync (two REFB flops) --> seq (gear)     band <-- seq
//   divr  -> div_count (Gray, two flops) --> band_search --> seq        q_tdc --> cal --> seq, gains
//   register port <-> regs: control, NSEL, presets, gains, status
//
// Reset (RSTN low) is asynchronous: every register to its default, the sequencer IDLE, the edge counts
// equal; the outputs are known from the first instant. While IDLE the codes show, combinationally from
// the registers, the PRESET register's codes when CTRL.PRESET = 1, else mid-scale (BAND 32, I 64, P 15);
// NSEL shows N - 16 always. Warm start (interface, section 1): CTRL written with EN|PRESET at edge k, the
// presets (codes, integrator, gains, counts made equal) load at edge k + 1, and edge k + 2 is the first
// filter update (cycle 0).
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
  output logic        lock,
  output logic        cal_fail,
  output logic        ref_lost,    // STATUS.REF_LOST (design review R26)
  output logic        out_en,      // CLKOUT's enable, to the clock gate through its code buffer: LOCK or CTRL.OUT_ON
  // observation (benches)
  output logic signed [6:0] e_q,   // error the filter used at the last update
  output logic signed [1:0] q_q,   // quantizer output at the last update
  output logic        sat_q,       // e saturated at the last update
  output logic [2:0]  state        // sequencer state: 0 IDLE, 1 SEARCH, 2 ACQ, 3 CAL, 4 TRACK (LOCK is a flag in TRACK)
);
  // ---- the reference watchdog (design review R26) ----
  logic               lock_q, wd_lost, wd_lost_s, slip_en;
  ref_wdog u_wdog (.refb(refb), .divr(divr), .rstn(rstn), .locked(lock_q), .lost(wd_lost), .lost_s(wd_lost_s));

  // ---- registers ----
  logic               en, preset, gain_ovr, out_on, nsel_err;
  logic [4:0]         nsel_n;
  logic [5:0]         pre_band;
  logic [6:0]         pre_i;
  logic [4:0]         pre_p;
  logic signed [15:0] pre_s;
  logic [15:0]        reg_a, reg_b, reg_kikp;
  logic [6:0]         reg_kb;
  logic [15:0]        p_t, k_p;
  logic               kb_kept;     // the last calibration kept KB_I (band step outside 8..88): STATUS bit 24

  regs u_regs (
    .clk(refb), .rstn(rstn), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .en(en), .preset(preset), .gain_ovr(gain_ovr), .out_on(out_on), .nsel_n(nsel_n), .nsel_err(nsel_err),
    .pre_band(pre_band), .pre_i(pre_i), .pre_p(pre_p), .pre_s(pre_s),
    .reg_a(reg_a), .reg_b(reg_b), .reg_kikp(reg_kikp), .reg_kb(reg_kb),
    .st_lock(lock), .st_cal_fail(cal_fail), .st_state(state), .st_band(band), .st_i(icode), .st_p(pcode),
    .st_kb_kept(kb_kept), .st_ref_lost_s(wd_lost_s), .st_ref_lost_now(wd_lost), .ref_lost(ref_lost), .st_out_en(out_en),
    .st_pt(p_t), .st_kp(k_p));

  // ---- initial codes: preset or mid-scale ----
  logic [5:0]         init_band;
  logic [6:0]         init_i;
  logic [4:0]         init_p;
  logic signed [23:0] init_s;
  always_comb begin
    if (preset) begin
      init_band = pre_band;
      init_i    = pre_i;
      init_p    = (pre_p > 5'd30) ? 5'd30 : pre_p;
      init_s    = {pre_s, 8'd0};             // 8 to 16 fraction bits
    end else begin
      init_band = 6'd32;
      init_i    = 7'd64;
      init_p    = 5'd15;
      init_s    = '0;
    end
  end

  // ---- phase error ----
  logic signed [6:0] e_line, e;
  logic              sat_line, sat;
  logic [1:0]        dir;
  logic              ext_run;

  logic f_valid, f_sat, f_late;
  // REF's falling edge in the line takes the direction of the last saturated readings (rtl/tdc_decode.sv)
  tdc_decode u_dec (.q(q_tdc), .amb_late(f_late), .e(e_line), .sat_line(sat_line));
  logic              fresh;
  logic              slip, inl;
  edge_ext   u_ext (.refb(refb), .divr(divr), .run(ext_run), .slip(slip), .dir(dir), .fresh(fresh));

  // The counts' difference first; with equal counts the word, unless no DIVR edge came in this cycle
  // (DIVR has just moved later across REFB's edge: the word is the last cycle's, from the other side of
  // that edge, rtl/edge_ext.sv), when the reading keeps the direction of the last saturated readings, as
  // REF's falling edge in the line does (rtl/tdc_decode.sv). With this and the decoder's rule the
  // saturated detector turns at one point only, REFB's edge, the same for the counts and the word; a
  // single wrong flag there made the gear turn and hold DIVR at that edge (second review, case 3).
  // Slip (design review R25): in TRACK with LOCK high a word inside the line is read whatever the counts
  // say, and a difference of one then goes into the counts' offset (edge_ext.sv).
  always_comb begin
    inl  = slip_en && !sat_line;
    slip = inl && (dir == 2'b01 || dir == 2'b11);
    case (dir)
      2'b01:   if (inl) begin e = e_line; sat = sat_line; end
               else     begin e = 7'sd16;  sat = 1'b1;     end   // REF's count leads: DIVR late
      2'b11:   if (inl) begin e = e_line; sat = sat_line; end
               else     begin e = -7'sd16; sat = 1'b1;     end   // DIVR's count leads: DIVR early
      default:
        if (!fresh && !inl) begin e = f_late ? 7'sd16 : -7'sd16; sat = 1'b1; end
        else                begin e = e_line;                    sat = sat_line; end
    endcase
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
  logic        cal_use;
  logic [15:0] a_use, b_use, kikp_use, b_acq, b_dlf;
  logic [6:0]  kb_use, kb_base;
  logic [5:0]  cal_band, cal_b0;
  logic [6:0]  cal_i, kb_cal, cal_i0;
  logic [4:0]  cal_p, cal_p0;
  logic        cal_start, cal_done, cal_ok, use_cal;
  logic [15:0] a_cal, b_cal, kikp_cal;
  logic [5:0]  band_q;
  logic [6:0]  i_q;
  logic [4:0]  p_q;
  cal u_cal (.clk(refb), .rstn(rstn), .start(cal_start), .active(state == 3'd3),
             .band0(band_q), .i0(i_q), .p0(p_q), .kb0(kb_base), .q_tdc(q_tdc),
             .band_ld(cal_band), .i_ld(cal_i), .p_ld(cal_p), .cal_o(cal), .done(cal_done), .ok(cal_ok),
             .band0_q(cal_b0), .i0_q(cal_i0), .p0_q(cal_p0),
             .a_cal(a_cal), .b_cal(b_cal), .kikp_cal(kikp_cal), .kb_cal(kb_cal), .p_t(p_t), .k_p(k_p),
             .kb_kept(kb_kept));

  // ---- gains in use ----
  always_comb begin
    cal_use  = use_cal && !gain_ovr;
    a_use    = cal_use ? a_cal    : reg_a;
    b_use    = cal_use ? b_cal    : reg_b;
    // acquisition's linear loop: the integral gain eight times (rtl/seq.sv, ACQ)
    b_acq    = (b_use[15:13] != 3'd0) ? 16'hFFFF : {b_use[12:0], 3'd0};
    b_dlf    = (state == 3'd2) ? b_acq : b_use;
    kikp_use = cal_use ? kikp_cal : reg_kikp;
    kb_base  = cal_use ? kb_cal   : reg_kb;   // kb_use: rtl/seq.sv (each direction's, after a hand-over's correction)
  end

  // ---- filter and dual path ----
  logic signed [11:0] yi;
  logic signed [23:0] s_q, s_ld;
  logic signed [1:0]  q, gb;
  logic [4:0]         p_ld;
  logic [6:0]         i_ld, i_nxt;
  logic signed [7:0]  i_adj;
  logic [1:0]         dp_mode;
  logic               s_load, s_hold;

  dlf u_dlf (
    .clk(refb), .rstn(rstn), .load(s_load), .hold(s_hold), .s_init(s_ld), .e(e), .gb(gb),
    .a(a_use), .b(b_dlf), .kikp(kikp_use), .yi(yi), .s_q(s_q));
  dualpath u_dp (
    .clk(refb), .rstn(rstn), .mode(dp_mode), .p_ld(p_ld), .i_ld(i_ld), .i_adj(i_adj), .yi(yi),
    .p_q(p_q), .i_q(i_q), .q(q), .gb(gb), .i_nxt(i_nxt));

  // ---- sequencer ----
  seq u_seq (
    .clk(refb), .rstn(rstn), .en(en), .preset(preset), .gain_ovr(gain_ovr),
    .init_band(init_band), .init_i(init_i), .init_p(init_p), .init_s(init_s), .kb_base(kb_base), .a_g(a_use), .kikp_g(kikp_use),
    .kb_use(kb_use),
    .e(e), .sat(sat), .f_valid(f_valid), .f_sat(f_sat), .f_late(f_late),
    .i_q(i_q), .p_q(p_q), .q(q), .i_nxt(i_nxt),
    .srch_band(srch_band), .srch_done(srch_done), .srch_start(srch_start),
    .cal_band(cal_band), .cal_i(cal_i), .cal_p(cal_p), .cal_done(cal_done), .cal_ok(cal_ok),
    .cal_start(cal_start), .cal_b0(cal_b0), .cal_i0(cal_i0), .cal_p0(cal_p0), .ref_lost(wd_lost_s), .slip_en(slip_en),
    .state(state), .band_q(band_q), .dp_mode(dp_mode), .p_ld(p_ld), .i_ld(i_ld), .i_adj(i_adj),
    .s_load(s_load), .s_hold(s_hold), .s_ld(s_ld), .ext_run(ext_run), .lock(lock_q), .cal_fail(cal_fail),
    .use_cal(use_cal), .e_q(e_q), .q_q(q_q), .sat_q(sat_q));

  // ---- outputs: while IDLE the codes show the initial codes, combinationally from the registers ----
  logic idle;
  assign idle = (state == 3'd0);
  always_comb begin
    band  = idle ? init_band : band_q;
    icode = idle ? init_i    : i_q;
    pcode = idle ? init_p    : p_q;
    nsel  = 4'(nsel_n - 5'd16);
  end

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_ok;
  assign unused_ok = nsel_err ^ (^s_q) ^ (^kb_use);   // s_q, kb_use (the hand-over step in use): read by the benches
  /* verilator lint_on UNUSEDSIGNAL */
  // CLKOUT's enable (design review R27): LOCK, or the register's override for bring-up and test. The
  // clock gate (cells/clkgate.sch) takes it through two DCO-clocked flops, so a change at any instant
  // opens or closes CLKOUT only on whole DCO periods.
  assign out_en = lock | out_on;
  // LOCK gated by the watchdog's DIVR-side flag, since REFB stops with REF (R26)
  assign lock   = lock_q && !wd_lost;
endmodule
