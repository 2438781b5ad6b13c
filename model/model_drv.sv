// The model's driver: one case a run, chosen by plusargs, every block parameter from the parameter file.
// Built as build/model/Vadpll_model by model/model.mk (its comment gives each case's command line).
//
//   +params=FILE    the parameter file (format: model/model_pkg.sv)     (every case)
//   +case=cold      cold start: reset, NSEL = N, CTRL = EN; band search, acquisition, calibration, lock.
//                   +n=N (26) +phase=X (REF's start phase, a fraction of its period against the DCO's start,
//                   0) +tlimit_us=T (simulated length after EN, 12) +hold_us=H (kept after settling, 1)
//   +preset=1       (cold, resp) a warm start in place of the cold one: the registers from +band +i +p +s
//                   +a +b +kikp +kbi (as the step case), CTRL = EN | PRESET | GAIN_OVR. +s=auto (or no +s):
//                   the integrator that puts the model's own DCO at N f_ref at those codes; +i=auto: the
//                   integral code nearest N f_ref in the model's own DCO at that band
//   +case=resp      the cold start, then the closed loop's response to REF phase modulation by sines:
//                   +fm=LIST (MHz, comma-separated) +amp_lsb=A (amplitude in TDC steps, 4) +jit_lsb=J (a
//                   white jitter of REF's edges while measuring, rms TDC steps, 1: the dither) ; +n, +phase
//   +case=clkout    the cold start held longer in lock (+hold_us, 8), for CLKOUT (design review R27): +n, +phase;
//                   +out_on_us=T (by hand, a check of CLKOUT's watch): CTRL = EN | OUT_ON, OUT_ON cleared T us
//                   later, so CLKOUT carries the search's frequencies and then closes; +temp_to=T (by hand):
//                   the die temperature ramped from the fit's to T over the hold from LOCK's rise, one step a
//                   reference cycle (the integral code walks: hand-overs); +ref_step_ps=S: after the hold, REF's phase
//                   steps by S ps, the loop left for +relock_us (10) to lose lock and lock again, then a
//                   quarter of the hold more (a relock, design review R27's "again at every relock")
//   +case=step      the preset mode and a reference phase step: +n +band +i +p +s +a +b +kikp +kbi +held
//                   +step_lsb +cycles
//   +trace=1        a line for every update (cold, resp)
//
// Lock criterion of the cold start (the specification's cold_start row, "to within +-2 TDC LSB"): the first
// update of the first 16 consecutive updates with |e| <= 2 in TRACK (state 4) with CAL = 0; coldstart_us is
// that update's time after the REFB edge that wrote CTRL = EN. A run that never meets it prints its
// simulated length (tlimit_us) as coldstart_us and settled = 0.
// CLKOUT (the clock gate's output, u_model.clkout) is watched in every case from time 0: its shortest period,
// rising edge to rising edge over every period it carries, as clkout_fmax_ghz and over N f_ref as
// clkout_fmax_ratio (0 periods: clkout_fmax_ratio = 99, the check can't judge); its rising edges while the
// gate's enable is off (LOCK = 0 and CTRL.OUT_ON = 0, from the logic's own flop and register bit), split into
// those within the gate's two-flop latency (the first two DCO rising edges after the enable fell) and those
// after it (clkout_edges_off, to be 0); and the DCO's rising edges that CLKOUT missed while the enable had
// been on for more than that latency (clkout_missed_on, to be 0). clkout_fmax_locked_ratio: the same ratio over
// the periods whose both edges came with LOCK high (0 when none).
// Figures are printed as "name = value"; per-cycle and per-frequency lines start with a word of their own.
// The run exits non-zero on a fatal error only (a parameter file that can't be read); block assertions
// report, are counted (assert_reports) and leave the figures readable.
`timescale 1ps / 1fs
module model_drv;
  import model_pkg::T_REF_PS;

  localparam real LOOP_G = 0.10;    // the loop gain per reference cycle that calibration aims at (arch. 3)
  localparam int  QUIET = 16;       // updates with |e| <= 2 that make the lock criterion
  localparam int  TRACK = 4;

  // ---- the model
  logic        rstn, reg_we, ref_en, temp_ovr;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata, reg_rdata;
  real         ref_phase_ps, ref_mod_amp_ps, ref_mod_f_mhz, ref_mod_t0_ps, ref_jit_rms_ps, temp_c;
  logic        ok, ref_in, ref_o, refb, dco, divr, cal, lock, cal_fail, ref_lost, out_en, sat_q;
  logic [31:0] q_tdc;
  logic [5:0]  band;
  logic [6:0]  icode;
  logic [4:0]  pcode;
  logic [3:0]  nsel;
  logic signed [6:0] e_q;
  logic signed [1:0] q_q;
  logic [2:0]  state;
  real         f_dco_ghz, kp_now_mhz;
  int          n_assert, n_tdc_sat;
  int          ref_skip_n, ref_runt_n;         // reference faults (model/ref_src_m.sv): none unless a case asks
  real         ref_runt_ps;
  initial begin ref_skip_n = 0; ref_runt_n = 0; ref_runt_ps = 100.0; end

  adpll_model u_model (.*);

  // ---- edge times: the last REF (at the TDC) and DIVR rising edges
  real t_ref, t_divr;
  initial begin t_ref = 0.0; t_divr = 0.0; sat_seen = 0; end
  always @(posedge ref_o) t_ref = $realtime;
  always @(posedge divr) t_divr = $realtime;

  // ---- CLKOUT: periods and its edges against the enable (LOCK or CTRL.OUT_ON)
  localparam int GATE_LATENCY = 2;   // DCO rising edges that still pass after the enable falls (two flops)
  logic en_on, clkout, lock_prev_edge;
  assign clkout = u_model.clkout;    // a net of the model (not a port: model/adpll_model.sv)
  real  t_clk_last, clk_min_ps, clk_min_at, clk_first, clk_min_lock_ps;
  int   clk_periods, clk_edges_lat, clk_edges_off, clk_missed_on, dco_since_change, clk_min_band, clk_min_lock;
  int   clk_min_state, n_handover;
  logic [5:0] band_prev;
  always_comb en_on = lock | u_model.u_logic.out_on;
  initial begin
    t_clk_last = -1.0; clk_min_ps = 1.0e30; clk_min_lock_ps = 1.0e30; clk_min_at = -1.0; clk_first = -1.0;
    clk_periods = 0; clk_edges_lat = 0; clk_edges_off = 0; clk_missed_on = 0; dco_since_change = 0;
    clk_min_band = -1; clk_min_lock = 0; clk_min_state = 0; n_handover = 0;
  end
  // DCO rising edges since the enable last changed: the enable sampled at each DCO rising edge (an event on
  // en_on itself did not wake a process in Verilator 5.046: the first run counted on from time 0), so a change
  // between two edges makes the later one edge 1; counted before CLKOUT's edge of the same instant is judged
  logic en_prev;
  initial begin en_prev = 1'b0; lock_prev_edge = 1'b0; end
  always @(posedge dco) begin
    if (en_on != en_prev) dco_since_change = 0;
    en_prev = en_on;
    dco_since_change++;
    #0;
    #0;
    // a DCO rising edge that CLKOUT should carry (the enable on through the two flops) and did not
    if (en_on && dco_since_change > GATE_LATENCY && !clkout) clk_missed_on++;
  end
  always @(posedge clkout) begin
    real t;
    t = $realtime;
    #0;                              // after the DCO edge's count of this instant
    if (clk_first < 0.0) clk_first = t;
    if (t_clk_last >= 0.0) begin
      clk_periods++;
      if (t - t_clk_last < clk_min_ps) begin
        clk_min_ps = t - t_clk_last;
        clk_min_at = t;
        clk_min_band = int'(band);
        clk_min_lock = int'(lock);
        clk_min_state = int'(state);
      end
      if (lock && lock_prev_edge && t - t_clk_last < clk_min_lock_ps) clk_min_lock_ps = t - t_clk_last;
    end
    lock_prev_edge = lock;
    t_clk_last = t;
    if (!en_on) begin
      if (dco_since_change <= GATE_LATENCY) clk_edges_lat++;
      else clk_edges_off++;
    end
  end
  // band changes while LOCK is high (the hand-over)
  initial band_prev = '0;
  always @(band) begin
    if (lock && band != band_prev) n_handover++;
    band_prev = band;
  end

  // ---- register port, synchronous on REFB
  real t_write;                      // REFB edge of the last write
  task automatic wr(input logic [2:0] addr, input logic [31:0] data);
    @(negedge refb);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge refb);
    t_write = $realtime;
    #1;
    reg_we = 1'b0;
  endtask

  task automatic rd_t(input logic [2:0] addr, output logic [31:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  // ---- plusargs
  function automatic int arg_int(string name, int dflt);
    int v;
    if ($value$plusargs({name, "=%d"}, v)) return v;
    return dflt;
  endfunction

  function automatic real arg_real(string name, real dflt);
    string s;
    if ($value$plusargs({name, "=%s"}, s)) return s.atoreal();
    return dflt;
  endfunction

  // ---- start: the reference running, the logic in reset for three REFB edges
  task automatic start(real phase_frac);
    temp_ovr = 1'b0;
    temp_c = 25.0;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    ref_mod_amp_ps = 0.0;
    ref_mod_f_mhz = 0.0;
    ref_mod_t0_ps = 0.0;
    ref_jit_rms_ps = 0.0;
    rstn = 1'b0;
    ref_phase_ps = phase_frac * T_REF_PS;
    ref_en = 1'b0;
    wait (ok);
    ref_en = 1'b1;
    repeat (3) @(posedge refb);
    @(negedge refb);
    rstn = 1'b1;
  endtask

  // ---- the calibrated loop gain against the model's own (design review R12):
  //   G = a * N * dT_P / D,   dT_P = kp / f^2 (the period's step for one P code at the codes now)
  task automatic gain_report(int n);
    logic [31:0] gab, gk, calres, status;
    real a, b, kikp, p_t, k_p, a_cal, dtp_ps, g_true, g_cal;
    rd_t(3'd4, gab);
    rd_t(3'd5, gk);
    rd_t(3'd7, calres);
    rd_t(3'd6, status);
    // the gains in use (the calibrated ones after a calibration, unless GAIN_OVR): the logic's own wires
    a = real'(u_model.u_logic.a_use) / 4096.0;
    b = real'(u_model.u_logic.b_use) / 65536.0;
    kikp = real'(u_model.u_logic.kikp_use) / 4096.0;
    p_t = real'(calres[15:0]) / 256.0;
    k_p = real'(calres[31:16]) / 1048576.0;
    a_cal = (p_t > 0.0 && k_p > 0.0) ? LOOP_G / (k_p * p_t) : 0.0;
    dtp_ps = kp_now_mhz / (f_dco_ghz * f_dco_ghz);
    g_true = a * real'(n) * dtp_ps / u_model.prm.tdc_step_ps;
    g_cal = a_cal * real'(n) * dtp_ps / u_model.prm.tdc_step_ps;
    $display("cal_fail = %0d", status[1]);
    $display("calres_p_t = %.4f", p_t);
    $display("calres_k_p = %.6f", k_p);
    $display("true_p_t = %.4f", 1000.0 / (f_dco_ghz * u_model.prm.tdc_step_ps));
    $display("true_k_p = %.6f", kp_now_mhz / model_pkg::F_REF_MHZ);
    $display("gain_a = %.5f", a);
    $display("gain_b = %.6f", b);
    $display("gain_kikp = %.4f", kikp);
    $display("gain_kbi = %0d", u_model.u_logic.kb_use);
    $display("gain_a_register = %.5f", real'(gab[15:0]) / 4096.0);
    $display("a_from_calres = %.5f", a_cal);
    $display("g_true = %.5f", g_true);
    $display("gain_err_pct = %.3f", 100.0 * (g_true / LOOP_G - 1.0));
    $display("gain_err_calres_pct = %.3f", 100.0 * (g_cal / LOOP_G - 1.0));
    $display("f_dco_ghz = %.6f", f_dco_ghz);
    $display("kp_now_mhz = %.5f", kp_now_mhz);
    $display("codes_band = %0d", band);
    $display("codes_i = %0d", icode);
    $display("codes_p = %0d", pcode);
  endtask

  // ---- the cold start: returns whether it settled, and the times (ps)
  int  trace;
  real t_en, t_settle, t_lock;
  int  settled, held_ok, max_e_after, sat_locked, sat_seen;

  // the registers of the warm start, from plusargs: NSEL, PRESET (+band +i +p), PRESET_S (+s, P codes),
  // GAIN_AB (+a +b), GAIN_K (+kikp +kbi); defaults the registers' own
  task automatic write_presets(int n);
    real s, a, b, kikp, f15, kp;
    string s_arg;
    int pb, pi;
    pb = arg_int("band", 32);
    if ($value$plusargs("i=%s", s_arg) && s_arg == "auto") begin
      // the integral code nearest the target in the model's own DCO at this band (P = 15)
      real fi_step;
      fi_step = (u_model.u_dco.freq(pb, 65, 15) - u_model.u_dco.freq(pb, 63, 15)) / 2.0;
      pi = int'($floor((real'(n) * model_pkg::F_REF_MHZ / 1000.0 - u_model.u_dco.freq(pb, 64, 15)) / fi_step + 64.5));
      if (pi < 0) pi = 0;
      if (pi > 127) pi = 127;
      $display("preset_i_auto = %0d", pi);
    end else pi = arg_int("i", 64);
    if (!$value$plusargs("s=%s", s_arg)) s_arg = "auto";
    if (s_arg == "auto") begin
      // the integrator that puts the model's own DCO at N f_ref at these codes (P = 15 plus s)
      f15 = u_model.u_dco.freq(pb, pi, 15);
      kp = (u_model.u_dco.freq(pb, pi, 16) - u_model.u_dco.freq(pb, pi, 14)) / 2.0;
      s = (real'(n) * model_pkg::F_REF_MHZ / 1000.0 - f15) / kp;
      $display("preset_s_auto = %.4f", s);
    end else s = s_arg.atoreal();
    a = arg_real("a", 1.35);
    b = arg_real("b", 0.0169);
    kikp = arg_real("kikp", 7.04);
    wr(3'd1, 32'(n));
    wr(3'd2, {14'd0, 5'(arg_int("p", 15)), 7'(pi), 6'(pb)});
    wr(3'd3, {16'd0, 16'($rtoi(s * 256.0 + (s < 0 ? -0.5 : 0.5)))});
    wr(3'd4, {16'($rtoi(b * 65536.0 + 0.5)), 16'($rtoi(a * 4096.0 + 0.5))});
    wr(3'd5, {9'd0, 7'(arg_int("kbi", 27)), 16'($rtoi(kikp * 4096.0 + 0.5))});
  endtask

  logic temp_ramp;
  real  temp_to, t_hold0;
  initial begin temp_ramp = 1'b0; t_hold0 = -1.0; end
  task automatic cold_start(int n, real phase_frac, real tlimit_us, real hold_us, real out_on_us = 0.0);
    int  quiet;
    real t_first, t_end;
    logic locked_seen;
    start(phase_frac);
    if (arg_int("preset", 0) != 0) begin
      write_presets(n);
      wr(3'd0, 32'd7);                       // CTRL = EN | PRESET | GAIN_OVR: the warm start
    end else begin
      wr(3'd1, 32'(n));
      if (out_on_us > 0.0) begin
        // the monitor's own check (by hand): CTRL.OUT_ON with EN, cleared OUT_ON_US later
        wr(3'd0, 32'd9);                     // CTRL = EN | OUT_ON
        fork
          begin
            #(out_on_us * 1.0e6);
            wr(3'd0, 32'd1);
          end
        join_none
      end else wr(3'd0, 32'd1);              // CTRL = EN
    end
    t_en = t_write;
    sat_locked = 0;
    settled = 0;
    held_ok = 1;
    max_e_after = 0;
    quiet = 0;
    t_first = 0.0;
    t_lock = -1.0;
    locked_seen = 1'b0;
    t_end = t_en + tlimit_us * 1.0e6;
    forever begin
      real t_upd;
      @(posedge refb);
      t_upd = $realtime;
      #1;
      if (trace != 0)
        $display("trace t_us %.4f state %0d band %0d i %0d p %0d e %0d q %0d sat %0d cal %0d lock %0d f_ghz %.5f divr_minus_ref_ps %.1f",
                 (t_upd - t_en) / 1.0e6, state, band, icode, pcode, e_q, q_q, sat_q, cal, lock, f_dco_ghz, t_divr - t_ref);
      if (lock && t_lock < 0.0) t_lock = t_upd;
      if (lock && n_tdc_sat != sat_seen) sat_locked += n_tdc_sat - sat_seen;
      sat_seen = n_tdc_sat;
      if (settled == 0) begin
        if (state == 3'(TRACK) && !cal && e_q <= 7'sd2 && e_q >= -7'sd2) begin
          if (quiet == 0) t_first = t_upd;
          quiet++;
          if (quiet >= QUIET) begin
            settled = 1;
            t_settle = t_first;
            t_end = t_upd + hold_us * 1.0e6;
          end
        end else quiet = 0;
      end else begin
        int ae;
        // the die temperature ramped over HOLD_US from LOCK's rise (+temp_to, by hand), one step a reference
        // cycle; the hold then ends HOLD_US after LOCK's rise
        if (temp_ramp && t_hold0 < 0.0 && lock) begin
          t_hold0 = t_upd;
          t_end = t_upd + hold_us * 1.0e6;
        end
        if (temp_ramp && t_hold0 >= 0.0) begin
          temp_ovr = 1'b1;
          temp_c = u_model.prm.temp_c + (temp_to - u_model.prm.temp_c) * (t_upd - t_hold0) / (hold_us * 1.0e6);
        end
        ae = (e_q < 0) ? -int'(e_q) : int'(e_q);
        if (ae > max_e_after) max_e_after = ae;
        if (ae > 2) held_ok = 0;
      end
      if (t_upd >= t_end) break;
    end
  endtask

  task automatic cold_report(int n, real phase_frac, real tlimit_us);
    $display("n = %0d", n);
    $display("start_phase = %.4f", phase_frac);
    $display("settled = %0d", settled);
    $display("coldstart_us = %.4f", settled ? (t_settle - t_en) / 1.0e6 : tlimit_us);
    $display("lock = %0d", lock);
    $display("lock_rose = %0d", t_lock >= 0.0);
    $display("lock_us = %.4f", (t_lock >= 0.0) ? (t_lock - t_en) / 1.0e6 : -1.0);
    $display("held_after_settle = %0d", settled ? held_ok : 0);
    $display("max_e_after_settle_lsb = %0d", max_e_after);
    $display("state_end = %0d", state);
    $display("tdc_sat_reads_locked = %0d", sat_locked);
  endtask

  task automatic clkout_report(int n);
    real ratio;
    ratio = (clk_periods > 0) ? (1000.0 / clk_min_ps) / (real'(n) * model_pkg::F_REF_MHZ / 1000.0) : 99.0;
    $display("clkout_periods = %0d", clk_periods);
    $display("clkout_first_us = %.4f", (clk_first >= 0.0) ? (clk_first - t_en) / 1.0e6 : -1.0);
    $display("clkout_fmax_ghz = %.6f", (clk_periods > 0) ? 1000.0 / clk_min_ps : 0.0);
    $display("clkout_fmax_ratio = %.6f", ratio);
    $display("clkout_fmax_locked_ratio = %.6f", (clk_min_lock_ps < 1.0e29) ?
             (1000.0 / clk_min_lock_ps) / (real'(n) * model_pkg::F_REF_MHZ / 1000.0) : 0.0);
    $display("clkout_fmax_at_us = %.4f", (clk_periods > 0) ? (clk_min_at - t_en) / 1.0e6 : -1.0);
    $display("clkout_fmax_band = %0d", clk_min_band);
    $display("clkout_fmax_lock = %0d", clk_min_lock);
    $display("clkout_fmax_state = %0d", clk_min_state);
    $display("clkout_edges_latency = %0d", clk_edges_lat);
    $display("clkout_edges_off = %0d", clk_edges_off);
    $display("clkout_missed_on = %0d", clk_missed_on);
    $display("handovers_locked = %0d", n_handover);
  endtask

  // ---- least squares of x_k = c_s sin(w t_k) + c_c cos(w t_k) + c_0 + c_1 (t_k - t_mid), both the REF
  // edges' phase (input) and DIVR's (output) against the source's nominal grid
  real ata[4][4], atu[4], aty[4];

  function automatic void ls_clear();
    for (int r = 0; r < 4; r++) begin
      atu[r] = 0.0; aty[r] = 0.0;
      for (int c = 0; c < 4; c++) ata[r][c] = 0.0;
    end
  endfunction

  function automatic void ls_add(real s, real c, real tl, real u, real y);
    real v[4];
    v[0] = s; v[1] = c; v[2] = 1.0; v[3] = tl;
    for (int r = 0; r < 4; r++) begin
      atu[r] += v[r] * u;
      aty[r] += v[r] * y;
      for (int k = 0; k < 4; k++) ata[r][k] += v[r] * v[k];
    end
  endfunction

  // solves ata * x = rhs (Gauss-Jordan with partial pivoting)
  function automatic void ls_solve(input real rhs[4], output real x[4]);
    real m[4][5];
    for (int r = 0; r < 4; r++) begin
      for (int c = 0; c < 4; c++) m[r][c] = ata[r][c];
      m[r][4] = rhs[r];
    end
    for (int c = 0; c < 4; c++) begin
      int piv;
      real f;
      piv = c;
      for (int r = c + 1; r < 4; r++) if ((m[r][c] < 0 ? -m[r][c] : m[r][c]) > (m[piv][c] < 0 ? -m[piv][c] : m[piv][c])) piv = r;
      for (int k = 0; k < 5; k++) begin f = m[c][k]; m[c][k] = m[piv][k]; m[piv][k] = f; end
      for (int r = 0; r < 4; r++) if (r != c) begin
        f = m[r][c] / m[c][c];
        for (int k = 0; k < 5; k++) m[r][k] -= f * m[c][k];
      end
    end
    for (int r = 0; r < 4; r++) x[r] = m[r][4] / m[r][r];
  endfunction

  // the response at one modulation frequency: |H| (dB) and its phase (degrees)
  task automatic response_at(real fm_mhz, real amp_ps, real jit_ps, output real mag_db, output real ph_deg);
    real t0, t_settle_end, t_meas_end, w, tmid, xu[4], xy[4], hr, hi, ur, ui, yr, yi, den;
    int  periods;
    // the sine starts now; settle for 1 us or two modulation periods, then measure whole periods over at
    // least 4 us (and at least four periods)
    t0 = $realtime;
    periods = int'($ceil(4.0 * fm_mhz));
    if (periods < 4) periods = 4;
    t_settle_end = t0 + ((2.0 / fm_mhz > 1.0) ? 2.0 / fm_mhz : 1.0) * 1.0e6;
    t_meas_end = t_settle_end + real'(periods) / fm_mhz * 1.0e6;
    tmid = 0.5 * (t_settle_end + t_meas_end);
    w = 2.0 * 3.14159265358979 * fm_mhz * 1.0e-6;  // rad / ps
    ref_mod_t0_ps = t0;
    ref_mod_f_mhz = fm_mhz;
    ref_mod_amp_ps = amp_ps;
    ref_jit_rms_ps = jit_ps;
    ls_clear();
    forever begin
      real g, u, y, tr, td;
      longint k;
      @(posedge refb);
      if ($realtime > t_meas_end) break;
      if ($realtime < t_settle_end) continue;
      tr = t_ref;
      td = t_divr;
      // nominal grid time of this REF edge at the TDC
      k = longint'($floor((tr - ref_phase_ps - u_model.prm.t_refbuf_ps) / T_REF_PS + 0.5));
      g = real'(k) * T_REF_PS + ref_phase_ps + u_model.prm.t_refbuf_ps;
      u = tr - g;
      y = td - g;
      ls_add($sin(w * (g - t0)), $cos(w * (g - t0)), (g - tmid) / 1.0e6, u, y);
    end
    ref_mod_amp_ps = 0.0;
    ref_mod_f_mhz = 0.0;
    ref_jit_rms_ps = 0.0;
    ls_solve(atu, xu);
    ls_solve(aty, xy);
    // input u = ur sin + ui cos  ->  phasor (ur + j ui); the same for the output
    ur = xu[0]; ui = xu[1]; yr = xy[0]; yi = xy[1];
    den = ur * ur + ui * ui;
    hr = (yr * ur + yi * ui) / den;
    hi = (yi * ur - yr * ui) / den;
    mag_db = 10.0 * $log10(hr * hr + hi * hi);
    ph_deg = $atan2(hi, hr) * 180.0 / 3.14159265358979;
    $display("resp fm_mhz %.3f mag_db %.4f phase_deg %.2f in_amp_ps %.3f out_amp_ps %.3f periods %0d",
             fm_mhz, mag_db, ph_deg, $sqrt(den), $sqrt(yr * yr + yi * yi), periods);
  endtask

  // ---- the preset mode and a reference phase step
  task automatic step_case();
    int  n, held, cycles;
    real step_lsb, lck, td1, td_per, t_d0, t_r0, t_w;
    int  e0;
    n = arg_int("n", 26);
    held = arg_int("held", 10);
    step_lsb = arg_real("step_lsb", 12.0);
    cycles = arg_int("cycles", 10);
    start(0.0);
    write_presets(n);
    wr(3'd0, 32'd2);                            // CTRL = PRESET: the codes show the presets, EN = 0
    // the DCO now runs at the preset codes: DIVR's edges come every N periods, exactly
    repeat (3) @(posedge divr);
    td1 = $realtime;
    td_per = real'(n) * 1000.0 / f_dco_ghz;
    // cycle 0 reads a DIVR edge at least five reference periods ahead; REF placed at the lock point
    lck = u_model.prm.tdc_lock_offset_ps;
    t_d0 = td1 + td_per * $ceil(5.0 * T_REF_PS / td_per);
    t_r0 = t_d0 + lck;                          // REF at the TDC: REF minus DIVR = the lock offset
    ref_phase_ps = t_r0 - u_model.prm.t_refbuf_ps - T_REF_PS * $floor((t_r0 - u_model.prm.t_refbuf_ps) / T_REF_PS);
    // CTRL = EN | PRESET | GAIN_OVR at the REFB edge two before cycle 0's (REFB rises t_refb after REF_IN falls)
    t_w = t_r0 - u_model.prm.t_refbuf_ps + T_REF_PS / 2.0 + u_model.prm.t_refb_ps - 2.0 * T_REF_PS;
    #(t_w - 0.75 * T_REF_PS - $realtime);
    wr(3'd0, 32'd7);
    if (t_write < t_w - 1.0 || t_write > t_w + 1.0) begin
      $display("model: step: CTRL written at %.3f ns, %.3f ns aimed", t_write / 1000.0, t_w / 1000.0);
      $fatal(1, "model: step case could not place cycle 0");
    end
    $display("step_n = %0d", n);
    $display("step_preset_f_ghz = %.6f", f_dco_ghz);
    $display("step_lsb = %.3f", step_lsb);
    $display("step_ps = %.4f", step_lsb * u_model.prm.tdc_step_ps);
    @(posedge refb);                            // edge k + 1: the logic loads the presets
    for (int k = 0; k < held + cycles; k++) begin
      real tr, td, err;
      @(posedge refb);
      tr = t_ref;
      td = t_divr;
      if (k == held - 1) ref_phase_ps = ref_phase_ps + step_lsb * u_model.prm.tdc_step_ps;
      #1;
      err = (td - tr) + lck;                    // DIVR minus REF from the lock point; > 0: DIVR late
      if (k == 0) e0 = int'(e_q);
      $display("cycle %0d t_ns %.4f err_ps %.3f err_lsb %.3f divr_minus_ref_ps %.3f e %0d p %0d i %0d q %0d band %0d",
               k, tr / 1000.0, err, err / u_model.prm.tdc_step_ps, td - tr, e_q, pcode, icode, q_q, band);
    end
    $display("step_first_e = %0d", e0);
  endtask

  // ---- the cases
  initial begin
    string which, fms;
    int    n;
    real   phase_frac, tlimit_us, hold_us, t_wall0;
    if (!$value$plusargs("case=%s", which)) which = "cold";
    trace = arg_int("trace", 0);
    n = arg_int("n", 26);
    phase_frac = arg_real("phase", 0.0);
    tlimit_us = arg_real("tlimit_us", 12.0);
    hold_us = arg_real("hold_us", 1.0);
    case (which)
      "cold": begin
        cold_start(n, phase_frac, tlimit_us, hold_us);
        cold_report(n, phase_frac, tlimit_us);
        gain_report(n);
      end
      "clkout": begin
        real ref_step_ps;
        temp_to = arg_real("temp_to", -999.0);
        temp_ramp = (temp_to > -999.0);
        cold_start(n, phase_frac, tlimit_us, arg_real("hold_us", 8.0), arg_real("out_on_us", 0.0));
        cold_report(n, phase_frac, tlimit_us);
        gain_report(n);
        // a relock: REF's phase stepped in lock, then the loop left to lose lock and find it again
        ref_step_ps = arg_real("ref_step_ps", 0.0);
        if (ref_step_ps != 0.0) begin
          real t_step, t_fall, t_rise;
          logic lock_at_step;
          lock_at_step = lock;
          t_fall = -1.0;
          t_rise = -1.0;
          @(posedge refb);
          ref_phase_ps = ref_phase_ps + ref_step_ps;
          t_step = $realtime;
          fork
            begin
              @(negedge lock);
              t_fall = $realtime;
              @(posedge lock);
              t_rise = $realtime;
            end
            #(arg_real("relock_us", 10.0) * 1.0e6);
          join_any
          disable fork;
          if (t_rise >= 0.0) #(arg_real("hold_us", 8.0) * 1.0e6 / 4.0);
          $display("relock_step_ps = %.1f", ref_step_ps);
          $display("relock_lock_at_step = %0d", lock_at_step);
          $display("relock_lock_fell_us = %.4f", (t_fall >= 0.0) ? (t_fall - t_step) / 1.0e6 : -1.0);
          $display("relock_lock_rose_us = %.4f", (t_rise >= 0.0) ? (t_rise - t_step) / 1.0e6 : -1.0);
          $display("relock_lock_end = %0d", lock);
        end
      end
      "resp": begin
        real amp_lsb, jit_lsb, fm[$], mag[$], ph[$], bw, pk, pk_f;
        string tok;
        if (!$value$plusargs("fm=%s", fms)) fms = "0.5,0.7,1,1.4,2,2.8,3.5,4,4.5,5,5.5,6,7,8,10,12,15";
        amp_lsb = arg_real("amp_lsb", 4.0);
        jit_lsb = arg_real("jit_lsb", 1.0);
        tok = "";
        for (int k = 0; k <= fms.len(); k++) begin
          if (k == fms.len() || fms[k] == ",") begin
            if (tok.len() > 0) fm.push_back(tok.atoreal());
            tok = "";
          end else tok = {tok, string'(fms[k])};
        end
        cold_start(n, phase_frac, tlimit_us, hold_us);
        cold_report(n, phase_frac, tlimit_us);
        gain_report(n);
        if (!settled) begin
          $display("resp_done = 0");
          $display("bw_mhz = 0");
          $display("peak_db = 99");
        end else begin
          foreach (fm[k]) begin
            real m, p;
            response_at(fm[k], amp_lsb * u_model.prm.tdc_step_ps, jit_lsb * u_model.prm.tdc_step_ps, m, p);
            mag.push_back(m);
            ph.push_back(p);
          end
          // -3 dB: the first fall through -3.01 dB, interpolated in log f; peak: the largest |H|, refined
          // by a parabola in log f through its neighbours
          bw = -1.0;
          for (int k = 1; k < fm.size(); k++)
            if (bw < 0.0 && mag[k - 1] >= -3.0103 && mag[k] < -3.0103)
              bw = $exp($ln(fm[k - 1]) + ($ln(fm[k]) - $ln(fm[k - 1])) * (-3.0103 - mag[k - 1]) / (mag[k] - mag[k - 1]));
          pk = mag[0];
          pk_f = fm[0];
          for (int k = 1; k < fm.size(); k++) if (mag[k] > pk) begin pk = mag[k]; pk_f = fm[k]; end
          for (int k = 1; k + 1 < fm.size(); k++) if (fm[k] == pk_f) begin
            real x0, x1, x2, y0, y1, y2, d1, d2, den, xv;
            x0 = $ln(fm[k - 1]); x1 = $ln(fm[k]); x2 = $ln(fm[k + 1]);
            y0 = mag[k - 1]; y1 = mag[k]; y2 = mag[k + 1];
            d1 = (y1 - y0) / (x1 - x0);
            d2 = (y2 - y1) / (x2 - x1);
            den = (d2 - d1) / (x2 - x0);
            if (den < 0.0) begin
              // vertex of the parabola through the three points
              xv = (x0 + x1) / 2.0 - d1 / (2.0 * den);
              if (xv > x0 && xv < x2) begin
                pk = y0 + d1 * (xv - x0) + den * (xv - x0) * (xv - x1);
                pk_f = $exp(xv);
              end
            end
          end
          $display("resp_done = 1");
          $display("bw_mhz = %.4f", bw);
          $display("peak_db = %.4f", pk);
          $display("peak_fm_mhz = %.3f", pk_f);
        end
      end
      "step": step_case();
      default: $fatal(1, "model: unknown case %s", which);
    endcase
    clkout_report(n);
    $display("assert_reports = %0d", n_assert);
    $display("tdc_sat_reads = %0d", n_tdc_sat);
    $display("sim_us = %.4f", $realtime / 1.0e6);
    $finish;
  end
endmodule
