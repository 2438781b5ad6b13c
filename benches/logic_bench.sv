// The logic bench's top: the shipped logic closed around the real-number block models (model/adpll_model.sv)
// in Verilator, one case a run, self-checking. benches/logic.py builds it, runs every case with the stated
// block parameters of the ss and ff extremes and counts the failed checks.
//
//   build/logicbench/Vlogic_bench +params=FILE +case=CASE [+n=N] [+phase=X] [+seed=S] [+ramp_us=R] [+up=U]
//
// Cases (each a run; every block parameter from the parameter file, format: model/model_pkg.sv):
//   cold     cold start (RSTN, NSEL = N, CTRL = EN) at a start phase of REF (+phase, a fraction of its
//            period): LOCK within 5 us of the EN write, then |e| <= 2 with LOCK high for 1 us; the gain
//            calibration succeeds (CAL_FAIL low) with the corner's own blocks.
//   calfail  the same at N = 16 with a TDC line shorter than the DCO's shorter half period (the parameter
//            file of tests/cases/logic_calfail.txt): the calibration runs (CAL high), sees no complete half
//            period and fails: CAL_FAIL rises, the register default gains stay in use, and the loop locks.
//   gains    cold start with CTRL = EN | GAIN_OVR (the GAIN registers in use, so a write reaches the
//            filter), locked; then GAIN_AB and GAIN_K written: the filter, followed update by update by
//            an integer model of architecture section 1 in the registers' formats, shows no jump of P, I or
//            the integrator at the writes (the new gains act from the update after the write, on later
//            increments only), the written gains are in use, and the loop stays locked (|e| <= 2).
//   nsel     locked at N = 26: NSEL written 15, 26, 27, 26, 31, 26: each out-of-range write refused (the
//            register and the NSEL output unchanged) and flagged (STATUS.NSEL_ERR), each valid write
//            clears the flag, and the loop is undisturbed (TRACK, LOCK high, |e| <= 2).
//   refstop  locked at N (cold start: calibrated), REF_IN stops after a pulse for +stop_us (2 us: 500
//            reference periods) and comes back at another phase (its grid moved by 0.37 of a period): the
//            reference watchdog (design review R26) takes LOCK low within four reference periods of the
//            first missing REF_IN edge, OUT_EN with it, REF_LOST set at once and held; the codes hold while
//            REF is away; no band search (state never 1) from the stop to the end; LOCK rises again
//            within 5 us of the return (the relock time, from the return, printed), with no rise of LOCK
//            before it (a glitch between REFB edges included), and |e| <= 2 holds for 1 us; a write to
//            STATUS with bit 25 then clears REF_LOST.
//   temp     N = 26, the DCO's die temperature -40 C from the start (the model's temp_ovr, temp_c; the
//            DCO's temperature coefficient from the parameter file), cold start and lock at -40 C, then
//            1 us held, -40 -> 125 C over +ramp_us (100 us: 1.65 C/us, a step each reference cycle), 1 us
//            held, back to -40 C over +ramp_us, 1 us held (design review R7, R8; second review, case 2).
//            The rate: at 500 to 1500 ppm/C the DCO moves 5 to 16 MHz/us, 0.02 to 0.06 MHz a reference
//            cycle, a few hundredths of a proportional step, so the loop follows a ramp (its steady error
//            a few LSB) through every hand-over, and the 205 us run takes about 20 s. Checks: LOCK high
//            and |e| inside the line (|e| <= 15, not saturated) on every update from LOCK's rise to the
//            end, BAND never stepping by more than one, at least one hand-over up and one down where a
//            leg of the ramp moves I by more than the codes between a landing and the other threshold
//            (112 - 16 - KB_I), else at least one either way (both are then out of reach in -40..125 C).
//   handover cold start at N, then band hand-overs one way (+up) from warm starts near the threshold with
//            the calibrated gains and a slow temperature drift, with reference phase steps of +-8 and
//            +-12 TDC steps after them and on the model's exact band step (design review R24; the task
//            case_handover says which checks what).
//   qedge    cold start at N with DIVR's edge brought to REFB's rising edge in acquisition: while the
//            sequencer is in ACQ (for the first STEER_CYCLES of it), REF's phase is moved, at most 200 ps
//            a cycle (REF's duty stays inside the refbuf model's 47 to 53 %), so that DIVR's edge comes
//            0 to 40 ps before REFB's; whenever DIVR's edge comes within 60 ps before REFB's in ACQ, the
//            TDC word is forced to random words (fixed seed) from DIVR's edge until 20 ps after REFB's,
//            one of them at REFB's edge itself: the sense-amp flops still resolving as the code registers
//            sample (second review, case 4). In ACQ the codes never step wrongly: P within 0..30, I at
//            most one step a cycle (a hand-over's step with BAND +-1 excepted), BAND at most one step;
//            the loop locks once the steering ends.
// The reference's other faults (design review R25), each at N = 16 and 26 from a cold start:
//   refmiss  locked, REF_IN leaves one pulse out (model/ref_src_m.sv, skip_n): for 2 us after it LOCK stays
//            high, the sequencer in TRACK (no band search), REF_LOST low; the disturbance's peak |e| and
//            its recovery (updates from the missing pulse until |e| <= 2 holds to the window's end)
//            printed.
//   refrunt  the same with one runt of 100 ps in REF_IN's low half (ref_src_m.sv, runt_n; the refbuf's
//            transistor circuit passes it whole at tt: run build/refbuf_runt, benches/refbuf_runt.sp, so
//            the refbuf model passes it too).
//   lockloss locked, REF_IN's phase steps by half a period: the error saturates, LOCK falls after 8
//            saturated updates and the sequencer returns to acquisition (state 2) on the band it has, not
//            to band search (state never 1), and relocks within 5 us of LOCK's fall (printed); |e| <= 2
//            for 1 us after.
// Every case, every update from reset's release outside IDLE (architecture section 1, the dual path; in
// IDLE the codes are the presets, and the edge into it still shows the last update's q): q = +1 only with
// P = 30, q = -1 only with P = 0, P never above 30, read on the logic's ports q_q and P (check
// dualpath_invariant); every TRACK update follows the integer model of the filter named in the gains case
// (check filter_equations; the gains case's no_jump); no block model's assertion reported (model_asserts).
// The quantizer's threshold moved one code inside the limiter (part 6's second fault) shows in both: q = +1
// with P = 29, and updates off the equations.
//
// Output: "check NAME PASS|FAIL detail" a check, "info ..." lines, "case_done" at the end. Every limit
// is a count of reference cycles or a simulated time, never wall time.
`timescale 1ps / 1fs
module logic_bench;
  import model_pkg::T_REF_PS;

  localparam logic [2:0] S_IDLE = 3'd0, S_SEARCH = 3'd1, S_ACQ = 3'd2, S_CAL = 3'd3, S_TRACK = 3'd4;
  // the GAIN registers' reset values (rtl/regs.sv's map)
  localparam int A_DEF = 5530, B_DEF = 1108, KIKP_DEF = 28836, KB_DEF = 27;
  localparam int CYC_US = 250;                   // reference cycles a microsecond
  localparam int STEER_CYCLES = 400;             // qedge: cycles of ACQ with DIVR steered to REFB's edge
  localparam real QWIN_PS = 60.0;                // qedge: DIVR this close before REFB's edge: Q changing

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

  // the gains in use and the integrator, inside the logic (the names of rtl/adpll_logic.sv)
  wire [15:0]        g_a    = u_model.u_logic.a_use;
  wire [15:0]        g_b    = u_model.u_logic.b_use;
  wire [15:0]        g_kikp = u_model.u_logic.kikp_use;
  wire [6:0]         g_kb   = u_model.u_logic.kb_use;
  wire signed [23:0] s_int  = u_model.u_logic.s_q;

  initial begin
    rstn = 1'b0;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    ref_en = 1'b0;
    ref_phase_ps = 0.0;
    ref_mod_amp_ps = 0.0;
    ref_mod_f_mhz = 0.0;
    ref_mod_t0_ps = 0.0;
    ref_jit_rms_ps = 0.0;
    temp_ovr = 1'b0;
    temp_c = 25.0;
  end

  // ---- checks
  int n_fail;
  function automatic void chk(string name, bit pass, string detail);
    if (!pass) n_fail++;
    $display("check %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endfunction

  function automatic int iabs(int x);
    return (x < 0) ? -x : x;
  endfunction

  function automatic real us(real t_ps);
    return t_ps / 1.0e6;
  endfunction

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

  // ---- a fixed-seed generator (xorshift64*)
  longint unsigned rs = 64'h2545F4914F6CDD1D;
  function automatic logic [31:0] rand32();
    rs ^= rs >> 12;
    rs ^= rs << 25;
    rs ^= rs >> 27;
    return 32'((rs * 64'd2685821657736338717) >> 32);
  endfunction

  // ---- edge times
  real t_refb, t_divr;                           // last REFB and DIVR rising edges
  initial begin t_refb = 0.0; t_divr = 0.0; end
  always @(posedge refb) t_refb = $realtime;
  always @(posedge divr) t_divr = $realtime;

  // ---- +trace=1: a line for every update
  int trace;
  initial trace = 0;
  always @(posedge refb) begin
    #1;
    if (trace != 0 && rstn)
      $display("trace t_us %.4f state %0d band %0d i %0d p %0d e %0d q %0d sat %0d cal %0d lock %0d cal_fail %0d f_ghz %.5f s %.3f",
               us($realtime), state, band, icode, pcode, e_q, q_q, sat_q, cal, lock, cal_fail, f_dco_ghz,
               real'(s_int) / 65536.0);
  end

  // ---- case 8: the dual-path invariant, on every update from reset's release
  int    inv_cycles, inv_bad;
  string inv_first;
  initial begin inv_cycles = 0; inv_bad = 0; inv_first = ""; end
  always @(posedge refb) begin
    #1;
    if (rstn && state != S_IDLE) begin          // (in IDLE the codes are the presets, no update's)
      inv_cycles++;
      if (pcode > 5'd30 || q_q == -2'sd2 || (q_q == 2'sd1 && pcode != 5'd30) || (q_q == -2'sd1 && pcode != 5'd0)) begin
        inv_bad++;
        if (inv_bad == 1)
          inv_first = $sformatf("first at %.4f us: q %0d with P %0d (state %0d, e %0d, I %0d)",
                                us($realtime), q_q, pcode, state, e_q, icode);
      end
    end
  end

  // ---- the filter, update by update in TRACK, from the equations of architecture section 1 in the
  // registers' formats (rtl/regs.sv's map): with the gains in use before the edge (a 12 fraction bits,
  // b 16, K_I/K_P 12) and the error of the update e,
  //   s1 = sat(s + b e),  y = a e + s1,  yi = floor(y + 1/2),  P = clamp(yi, -15, 15) + 15,
  //   q = sign(yi) where |yi| >= 15,  I' = clamp(I + q) (a hand-over adds -+KB_I with BAND +-1),
  //   s' = sat(s1 - gb K_I/K_P), gb the step I took;  s held within +-32 P codes, 16 fraction bits.
  // After a hand-over the logic corrects I once at the 3rd and once at the 11th update after it (the
  // frequency residual read from the error's slope: rtl/seq.sv), by at most 15 codes, with BAND held
  // and no give-back; where the error jumps in the first window, that window starts again (once), and
  // both corrections come one or two updates later (rtl/seq.sv, design review R24). So I may differ
  // from the equations by such a correction once in the 3rd to 5th update and once in the 11th to 13th,
  // counted and printed (corrections, and fr_c for the hand-over case); at every other update, and in P,
  // q and s always, it may not.
  int    fr_n, fr_bad, fr_ho, fr_corr;
  int    fr_c[2];                                // the last hand-over's corrections, first and second (0: none)
  bit    fr_cs[2];                               // and whether each has come
  string fr_first;
  logic  fr_have;
  logic [2:0] fr_st;
  logic [5:0] fr_band;
  logic [6:0] fr_i;
  longint fr_a, fr_b, fr_k, fr_kb, fr_s;
  initial begin fr_n = 0; fr_bad = 0; fr_first = ""; fr_have = 1'b0; fr_ho = 1000; fr_corr = 0; fr_c = '{0, 0}; fr_cs = '{1'b0, 1'b0}; end

  function automatic longint sat32(longint v);
    if (v > 64'sd2097152) return 64'sd2097152;
    if (v < -64'sd2097152) return -64'sd2097152;
    return v;
  endfunction

  always @(posedge refb) begin
    #1;
    if (!rstn) fr_have = 1'b0;
    else begin
      if (fr_have && fr_st == S_TRACK && state == S_TRACK) begin
        longint e, s1, y, yi, yl, s2, i_exp;
        int q_exp, gb;
        string why;
        e = longint'(e_q);
        s1 = sat32(fr_s + fr_b * e);
        y = fr_a * 16 * e + s1;
        yi = (y + 32768) >>> 16;
        q_exp = (yi >= 15) ? 1 : ((yi <= -15) ? -1 : 0);
        yl = (yi > 15) ? 15 : ((yi < -15) ? -15 : yi);
        gb = (int'(fr_i) + q_exp < 0 || int'(fr_i) + q_exp > 127) ? 0 : q_exp;
        s2 = sat32(s1 - fr_k * 16 * gb);
        i_exp = longint'(fr_i) + gb;
        if (band == fr_band + 6'd1 && fr_band != 6'd63) i_exp = i_exp - fr_kb;
        else if (band == fr_band - 6'd1 && fr_band != 6'd0) i_exp = i_exp + fr_kb;
        if (i_exp < 0) i_exp = 0;
        if (i_exp > 127) i_exp = 127;
        why = "";
        if (longint'(pcode) != yl + 15) why = {why, $sformatf(" P %0d (model %0d)", pcode, yl + 15)};
        if (int'(q_q) != q_exp) why = {why, $sformatf(" q %0d (model %0d)", q_q, q_exp)};
        if (longint'(s_int) != s2) why = {why, $sformatf(" s %.4f (model %.4f)", real'(s_int) / 65536.0, real'(s2) / 65536.0)};
        if (longint'(icode) != i_exp && band == fr_band && longint'(icode) - i_exp <= 15 && i_exp - longint'(icode) <= 15
            && ((fr_ho + 1 >= 3 && fr_ho + 1 <= 5 && !fr_cs[0]) || (fr_ho + 1 >= 11 && fr_ho + 1 <= 13 && !fr_cs[1]))) begin
          fr_corr++;                               // the hand-over's correction at its update
          fr_c[(fr_ho + 1 >= 11) ? 1 : 0] = int'(longint'(icode) - i_exp);
          fr_cs[(fr_ho + 1 >= 11) ? 1 : 0] = 1'b1;
        end else if (longint'(icode) != i_exp) why = {why, $sformatf(" I %0d (model %0d)", icode, i_exp)};
        if (band != fr_band && band != fr_band + 6'd1 && band != fr_band - 6'd1)
          why = {why, $sformatf(" BAND %0d after %0d", band, fr_band)};
        fr_n++;
        if (why != "") begin
          fr_bad++;
          if (fr_bad <= 3)
            $display("info filter_mismatch at %.4f us, e %0d:%s", us($realtime), e_q, why);
          if (fr_bad == 1) fr_first = $sformatf("first at %.4f us, e %0d:%s", us($realtime), e_q, why);
        end
      end
      // what the next update starts from; updates since the last band step (0: this one)
      if (fr_have && band != fr_band) begin fr_ho = 0; fr_c = '{0, 0}; fr_cs = '{1'b0, 1'b0}; end
      else if (fr_ho < 1000) fr_ho++;
      fr_have = 1'b1;
      fr_st = state;
      fr_band = band;
      fr_i = icode;
      fr_a = longint'(g_a);
      fr_b = longint'(g_b);
      fr_k = longint'(g_kikp);
      fr_kb = longint'(g_kb);
      fr_s = longint'(s_int);
    end
  end

  // ---- register port, synchronous on REFB
  real t_write;                                  // REFB edge that took the last write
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

  task automatic rd(input logic [2:0] addr, output logic [31:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  // one reference cycle: the next REFB rising edge, read after the logic and the monitors.
  // ref_src_m waits for its next edge in a fork (a delay, or a change of its inputs) that it ends with
  // disable fork; in Verilator 5.046 the branch left waiting on the inputs stays in the process's child
  // list until an input changes, so over a long run with a steady reference every edge adds one and each
  // disable walks them all (wall time quadratic in the run's length: the 205 us temperature ramp took
  // 209 s). The sine's zero time (ref_mod_t0_ps) is touched each cycle: with no modulation
  // (ref_mod_f_mhz = 0) it moves no edge, and the waiting branch ends.
  int ticks;
  initial ticks = 0;
  task automatic tick();
    @(posedge refb);
    #2;
    ticks++;
    if (ref_mod_f_mhz == 0.0) ref_mod_t0_ps = real'(ticks % 2);
  endtask

  // ---- start: the reference running at its start phase, the logic in reset for three REFB edges
  task automatic start(real phase_frac);
    rstn = 1'b0;
    ref_phase_ps = phase_frac * T_REF_PS;
    ref_en = 1'b0;
    wait (ok);
    ref_en = 1'b1;
    repeat (3) @(posedge refb);
    @(negedge refb);
    rstn = 1'b1;
  endtask

  // cold start at N with the control word ctrl; t_en: the REFB edge that took CTRL
  real t_en;
  task automatic cold(int n, real phase_frac, logic [31:0] ctrl);
    start(phase_frac);
    wr(3'd1, 32'(n));
    wr(3'd0, ctrl);
    t_en = t_write;
  endtask

  // waits for LOCK to rise, at most until t_en + limit_us; t_lock = -1 when it does not
  task automatic wait_lock(real limit_us, output real t_lock);
    t_lock = -1.0;
    while ($realtime < t_en + limit_us * 1.0e6) begin
      tick();
      if (lock) begin
        t_lock = t_refb;
        break;
      end
    end
  endtask

  // the relock after a reference fault: up to 5 us after t0, the update where LOCK rises (t_relock, else
  // -1); adds the updates seen in band search to srch and those with OUT_EN other than LOCK to oe_bad
  task automatic wait_relock(real t0, output real t_relock, inout int srch, inout int oe_bad);
    t_relock = -1.0;
    while ($realtime < t0 + 5.0e6) begin
      tick();
      if (state == S_SEARCH) srch++;
      if (out_en != lock) oe_bad++;
      if (lock) begin
        t_relock = t_refb;
        break;
      end
    end
  endtask

  // holds for n cycles: LOCK high, TRACK, |e| <= 2 on every update; returns the worst |e| and the count
  // of updates that broke any of these
  task automatic hold(int n, output int max_e, output int bad);
    max_e = 0;
    bad = 0;
    repeat (n) begin
      tick();
      if (iabs(int'(e_q)) > max_e) max_e = iabs(int'(e_q));
      if (!lock || state != S_TRACK || iabs(int'(e_q)) > 2) bad++;
    end
  endtask

  // ---- case 1: cold start
  task automatic case_cold(int n, real phase_frac);
    real t_lock;
    int  max_e, bad;
    cold(n, phase_frac, 32'd1);
    wait_lock(5.0, t_lock);
    chk("lock_5us", t_lock >= 0.0,
        (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN (limit 5)", us(t_lock - t_en))
                        : $sformatf("LOCK not risen 5 us after EN (state %0d, BAND %0d, I %0d, P %0d, e %0d)",
                                    state, band, icode, pcode, e_q));
    if (t_lock >= 0.0) begin
      hold(CYC_US, max_e, bad);
      chk("held_2lsb", bad == 0, $sformatf("1 us after LOCK: max |e| %0d LSB, %0d updates with LOCK low, not TRACK or |e| > 2",
                                           max_e, bad));
    end else
      chk("held_2lsb", 1'b0, "not locked");
    chk("cal_succeeded", !cal_fail, $sformatf("CAL_FAIL %0d with the corner's blocks", cal_fail));
    $display("info codes BAND %0d I %0d P %0d f %.5f GHz", band, icode, pcode, f_dco_ghz);
  endtask

  // ---- case 2: a calibration that can't succeed
  task automatic case_calfail(int n, real phase_frac);
    real t_lock, t_cf, hp_ps, span_ps;
    int  cal_cycles, max_e, bad;
    logic [31:0] gab, gk;
    cold(n, phase_frac, 32'd1);
    // the premise: the line is shorter than the DCO's shorter half period at N = 16 (4.0 GHz), so no
    // snapshot can hold a complete half period
    hp_ps = 1000.0 / (real'(n) * 0.25) * ((u_model.prm.duty_pct < 50.0) ? u_model.prm.duty_pct : 100.0 - u_model.prm.duty_pct) / 100.0;
    span_ps = 32.0 * u_model.prm.tdc_step_ps;
    chk("premise", span_ps < hp_ps, $sformatf("TDC line %.1f ps against the DCO's shorter half period %.1f ps at N = %0d (duty %.1f %%)",
                                              span_ps, hp_ps, n, u_model.prm.duty_pct));
    cal_cycles = 0;
    t_cf = -1.0;
    t_lock = -1.0;
    while ($realtime < t_en + 12.0e6) begin
      tick();
      if (cal) cal_cycles++;
      if (cal_fail && t_cf < 0.0) t_cf = t_refb;
      if (lock) begin
        t_lock = t_refb;
        break;
      end
    end
    chk("cal_ran", cal_cycles > 0, $sformatf("CAL (the TDC in calibration mode) high for %0d cycles", cal_cycles));
    chk("cal_fail_rises", t_cf >= 0.0 && cal_fail,
        (t_cf >= 0.0) ? $sformatf("CAL_FAIL rose %.3f us after EN, now %0d", us(t_cf - t_en), cal_fail)
                      : "CAL_FAIL never rose");
    rd(3'd4, gab);
    rd(3'd5, gk);
    chk("default_gains", g_a == 16'(A_DEF) && g_b == 16'(B_DEF) && g_kikp == 16'(KIKP_DEF) && g_kb == 7'(KB_DEF)
                         && gab == {16'(B_DEF), 16'(A_DEF)} && gk == {9'd0, 7'(KB_DEF), 16'(KIKP_DEF)},
        $sformatf("in use a %0d b %0d K_I/K_P %0d KB_I %0d; registers GAIN_AB %08h GAIN_K %08h (defaults 5530 1108 28836 27)",
                  g_a, g_b, g_kikp, g_kb, gab, gk));
    chk("still_locks", t_lock >= 0.0,
        (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN (limit 12)", us(t_lock - t_en))
                        : $sformatf("LOCK not risen 12 us after EN (state %0d)", state));
    if (t_lock >= 0.0) begin
      hold(CYC_US, max_e, bad);
      chk("held_2lsb", bad == 0, $sformatf("1 us after LOCK: max |e| %0d LSB, %0d bad updates", max_e, bad));
    end else
      chk("held_2lsb", 1'b0, "not locked");
  endtask

  // ---- case 3: gains written while locked
  task automatic case_gains(int n);
    real t_lock, t_w1, t_w2;
    int  max_e, bad, max_e2, bad2, fr_bad0, p0, p1, i0, i1;
    logic [15:0] a_new, b_new, k_new;
    logic [6:0]  kb_new;
    logic        taken;
    cold(n, 0.0, 32'd5);                         // EN | GAIN_OVR: the GAIN registers in use
    wait_lock(12.0, t_lock);
    chk("locks", t_lock >= 0.0, (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN", us(t_lock - t_en))
                                                : "LOCK not risen 12 us after EN");
    if (t_lock < 0.0) return;
    hold(100, max_e, bad);
    a_new = 16'($rtoi(real'(A_DEF) * 1.25 + 0.5));
    b_new = 16'($rtoi(real'(B_DEF) * 0.75 + 0.5));
    k_new = 16'($rtoi(real'(KIKP_DEF) * 1.10 + 0.5));
    kb_new = 7'(KB_DEF + 3);
    fr_bad0 = fr_bad;
    p0 = pcode; i0 = icode;
    wr(3'd4, {b_new, a_new});
    t_w1 = t_write;
    #1;
    p1 = pcode; i1 = icode;
    $display("info GAIN_AB written at %.4f us: a %0d -> %0d, b %0d -> %0d; P %0d -> %0d, I %0d -> %0d at that edge",
             us(t_w1), A_DEF, a_new, B_DEF, b_new, p0, p1, i0, i1);
    hold(64, max_e2, bad2);
    max_e = (max_e2 > max_e) ? max_e2 : max_e;
    bad += bad2;
    wr(3'd5, {9'd0, kb_new, k_new});
    t_w2 = t_write;
    $display("info GAIN_K written at %.4f us: K_I/K_P %0d -> %0d, KB_I %0d -> %0d", us(t_w2), KIKP_DEF, k_new, KB_DEF, kb_new);
    #1;
    taken = (g_a == a_new && g_b == b_new && g_kikp == k_new && g_kb == kb_new);
    hold(CYC_US, max_e2, bad2);
    max_e = (max_e2 > max_e) ? max_e2 : max_e;
    bad += bad2;
    chk("gains_taken", taken, $sformatf("in use after the writes: a %0d b %0d K_I/K_P %0d KB_I %0d (written %0d %0d %0d %0d)",
                                        g_a, g_b, g_kikp, g_kb, a_new, b_new, k_new, kb_new));
    chk("no_jump", fr_bad == 0 && fr_n > 0,
        (fr_bad == 0) ? $sformatf("P, q, I and the integrator follow the equations on all %0d TRACK updates, both writes included", fr_n)
                      : $sformatf("%0d of %0d TRACK updates off the equations (%0d from the first write on); %s",
                                  fr_bad, fr_n, fr_bad - fr_bad0, fr_first));
    chk("held_2lsb", bad == 0, $sformatf("from 100 cycles before the first write to 1 us after the second: max |e| %0d, %0d bad updates",
                                         max_e, bad));
  endtask

  // ---- case 4: NSEL out of range
  task automatic case_nsel(int n);
    real t_lock;
    int  vals[6] = '{15, 26, 27, 26, 31, 26};
    int  max_e, bad, max_e2, bad2;
    logic [31:0] st, nr;
    bit ok_all;
    string detail;
    cold(n, 0.0, 32'd1);
    wait_lock(12.0, t_lock);
    chk("locks", t_lock >= 0.0, (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN", us(t_lock - t_en))
                                                : "LOCK not risen 12 us after EN");
    if (t_lock < 0.0) return;
    hold(50, max_e, bad);
    ok_all = 1'b1;
    detail = "";
    foreach (vals[k]) begin
      bit refused;
      wr(3'd1, 32'(vals[k]));
      refused = (vals[k] < 16 || vals[k] > 26);
      #1;
      rd(3'd6, st);
      rd(3'd1, nr);
      detail = {detail, $sformatf(" N=%0d: NSEL_ERR %0d, NSEL %0d, port %0d;", vals[k], st[2], nr[4:0], nsel)};
      if (refused && !(st[2] && nr[4:0] == 5'(n) && nsel == 4'(n - 16))) ok_all = 1'b0;
      if (!refused && !(!st[2] && nr[4:0] == 5'(vals[k]) && nsel == 4'(vals[k] - 16))) ok_all = 1'b0;
      hold(40, max_e2, bad2);
      max_e = (max_e2 > max_e) ? max_e2 : max_e;
      bad += bad2;
    end
    chk("refused_flagged", ok_all, detail);
    hold(CYC_US / 2, max_e2, bad2);
    max_e = (max_e2 > max_e) ? max_e2 : max_e;
    bad += bad2;
    chk("undisturbed", bad == 0, $sformatf("from 50 cycles before the first write to 0.5 us after the last: max |e| %0d, %0d updates with LOCK low, not TRACK or |e| > 2",
                                           max_e, bad));
  endtask

  // ---- case 5: the reference stopping and coming back (design review R26)
  real t_refin;                                  // last REF_IN rising edge
  initial t_refin = 0.0;
  always @(posedge ref_in) t_refin = $realtime;
  real t_lock_fall, t_lost_rise;                 // LOCK's last fall, REF_LOST's last rise
  initial begin t_lock_fall = -1.0; t_lost_rise = -1.0; end
  always @(negedge lock) t_lock_fall = $realtime;
  always @(posedge ref_lost) t_lost_rise = $realtime;
  int n_lock_rise;                               // LOCK's rises (a glitch between REFB edges counts too)
  initial n_lock_rise = 0;
  always @(posedge lock) n_lock_rise++;

  task automatic case_refstop(int n, real stop_us);
    real t_lock, t_stop, t_miss, t_back, t_relock;
    int  max_e, bad, srch, codes_moved, oe_bad, rises0;
    logic [17:0] codes0;
    logic [31:0] st;
    cold(n, 0.0, 32'd1);
    wait_lock(12.0, t_lock);
    chk("locks", t_lock >= 0.0, (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN", us(t_lock - t_en))
                                                : "LOCK not risen 12 us after EN");
    if (t_lock < 0.0) return;
    hold(CYC_US / 2, max_e, bad);
    // stop REF_IN after a REFB edge (the pulse under way has ended: REFB rises at REF_IN's fall), then it
    // stays low; the first missing REF_IN edge is a period after its last
    @(posedge refb);
    #10;
    ref_en = 1'b0;
    t_stop = $realtime;
    rises0 = n_lock_rise;
    t_miss = t_refin + T_REF_PS;
    codes0 = {band, icode, pcode};
    t_lock_fall = -1.0;
    t_lost_rise = -1.0;
    srch = 0;
    codes_moved = 0;
    oe_bad = 0;
    while ($realtime < t_stop + stop_us * 1.0e6) begin
      #(T_REF_PS / 4.0);
      if (state == S_SEARCH) srch++;
      if ({band, icode, pcode} != codes0) codes_moved++;
      if (out_en != lock) oe_bad++;
    end
    chk("lock_low_4T", t_lock_fall >= 0.0 && t_lock_fall - t_miss <= 4.0 * T_REF_PS,
        (t_lock_fall >= 0.0) ? $sformatf("LOCK fell %.3f reference periods after the first missing REF_IN edge (limit 4)",
                                         (t_lock_fall - t_miss) / T_REF_PS)
                             : "LOCK did not fall while REF was away");
    rd(3'd6, st);
    chk("ref_lost_set", ref_lost && st[25] && st[27] && t_lost_rise >= 0.0 && t_lost_rise <= t_lock_fall + 1.0,
        $sformatf("REF_LOST port %0d, STATUS REF_LOST %0d REF_LOST_NOW %0d, rose %.3f periods after the first missing edge",
                  ref_lost, st[25], st[27], (t_lost_rise - t_miss) / T_REF_PS));
    chk("codes_held", codes_moved == 0, $sformatf("%0d quarter periods of the stop with codes other than at the stop", codes_moved));
    chk("out_en_follows_lock", oe_bad == 0 && !out_en, $sformatf("OUT_EN != LOCK at %0d quarter periods of the stop; OUT_EN %0d at its end", oe_bad, out_en));
    // back at another phase
    ref_phase_ps = ref_phase_ps + 0.37 * T_REF_PS;
    ref_en = 1'b1;
    t_back = $realtime;
    $display("info reference stopped %.3f us, back at %.4f us, its phase moved by 0.37 of a period", stop_us, us(t_back));
    wait_relock(t_back, t_relock, srch, oe_bad);
    chk("relock_5us", t_relock >= 0.0,
        (t_relock >= 0.0) ? $sformatf("LOCK rose again %.3f us after the return", us(t_relock - t_back))
                          : $sformatf("LOCK not risen 5 us after the return (state %0d)", state));
    if (t_relock >= 0.0)
      $display("info relock_us %.3f (from REF_IN's return to LOCK's rise)", us(t_relock - t_back));
    chk("no_lock_glitch", n_lock_rise - rises0 == ((t_relock >= 0.0) ? 1 : 0),
        $sformatf("LOCK rose %0d times from the stop to the relock (the relock itself the only one)", n_lock_rise - rises0));
    if (t_relock >= 0.0) begin
      hold(CYC_US, max_e, bad);
      chk("held_2lsb", bad == 0, $sformatf("1 us after relock: max |e| %0d, %0d bad updates", max_e, bad));
    end else
      chk("held_2lsb", 1'b0, "not relocked");
    chk("no_band_search", srch == 0, $sformatf("band search (state 1) seen at %0d samples from the stop to the end", srch));
    chk("out_en_after", oe_bad == 0, $sformatf("OUT_EN != LOCK at %0d samples from the stop to relock", oe_bad));
    rd(3'd6, st);
    chk("ref_lost_kept", st[25] && !st[27], $sformatf("after relock: STATUS REF_LOST %0d (sticky), REF_LOST_NOW %0d", st[25], st[27]));
    wr(3'd6, 32'h0200_0000);
    rd(3'd6, st);
    chk("ref_lost_cleared", !st[25] && !ref_lost && lock, $sformatf("after the write: STATUS REF_LOST %0d, port %0d, LOCK %0d", st[25], ref_lost, lock));
  endtask

  // ---- case 6: a temperature ramp through band hand-overs in both directions
  task automatic case_temp(int n, real ramp_us);
    real t_lock, t0, t_c, swing;
    int  n_ramp, lock_low, outside, far, up, dn, max_e, i_min, i_max;
    bit  both;
    logic [5:0] b_prev;
    string seq_s;
    temp_ovr = 1'b1;
    temp_c = -40.0;
    cold(n, 0.0, 32'd1);
    wait_lock(12.0, t_lock);
    chk("locks", t_lock >= 0.0, (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN at -40 C", us(t_lock - t_en))
                                                : "LOCK not risen 12 us after EN at -40 C");
    if (t_lock < 0.0) return;
    $display("info ramp -40 -> 125 -> -40 C, %.1f us each way: %.3f C/us (tempco %.1f ppm/C: %.2f MHz/us at %.3f GHz)",
             ramp_us, 165.0 / ramp_us, u_model.prm.tempco_ppm_c, 165.0 / ramp_us * u_model.prm.tempco_ppm_c * 1e-6 * f_dco_ghz * 1000.0,
             f_dco_ghz);
    n_ramp = int'(ramp_us * real'(CYC_US));
    lock_low = 0; outside = 0; far = 0; up = 0; dn = 0; max_e = 0;
    i_min = 127; i_max = 0;
    b_prev = band;
    seq_s = $sformatf("%0d", band);
    // 1 us at -40 C, the ramp up, 1 us at 125 C, the ramp down, 1 us at -40 C: a temperature step each cycle
    for (int k = 0; k < 3 * CYC_US + 2 * n_ramp; k++) begin
      if (k < CYC_US) t_c = -40.0;
      else if (k < CYC_US + n_ramp) t_c = -40.0 + 165.0 * real'(k - CYC_US) / real'(n_ramp);
      else if (k < 2 * CYC_US + n_ramp) t_c = 125.0;
      else if (k < 2 * CYC_US + 2 * n_ramp) t_c = 125.0 - 165.0 * real'(k - 2 * CYC_US - n_ramp) / real'(n_ramp);
      else t_c = -40.0;
      temp_c = t_c;
      tick();
      if (!lock) begin
        lock_low++;
        if (lock_low == 1) $display("info LOCK low at %.4f us, %.2f C", us($realtime), t_c);
      end
      if (iabs(int'(e_q)) > 15 || sat_q) begin
        outside++;
        if (outside == 1) $display("info error at the line's end at %.4f us, %.2f C: e %0d", us($realtime), t_c, e_q);
      end
      if (iabs(int'(e_q)) > max_e) max_e = iabs(int'(e_q));
      if (icode < i_min) i_min = icode;
      if (icode > i_max) i_max = icode;
      if (band != b_prev) begin
        if (band == b_prev + 6'd1) up++;
        else if (band == b_prev - 6'd1) dn++;
        else far++;
        seq_s = {seq_s, $sformatf(" %0d(%.1fC)", band, t_c)};
        b_prev = band;
      end
    end
    $display("info bands %s; I %0d..%0d; max |e| %0d", seq_s, i_min, i_max, max_e);
    chk("lock_held", lock_low == 0, $sformatf("LOCK low on %0d of %0d updates", lock_low, 3 * CYC_US + 2 * n_ramp));
    chk("inside_line", outside == 0, $sformatf("max |e| %0d LSB, %0d updates at the line's ends", max_e, outside));
    chk("no_far_band", far == 0, $sformatf("%0d band steps of more than one", far));
    // the integral codes a leg of the ramp moves the DCO by, at the fitted 6.5 GHz integral step, against
    // the codes between a hand-over's landing and the opposite threshold (112 - 16 - KB_I)
    swing = 165.0 * ((u_model.prm.tempco_ppm_c < 0.0) ? -u_model.prm.tempco_ppm_c : u_model.prm.tempco_ppm_c) * 1e-6
            * 6500.0 / u_model.prm.ki_mhz_n26;
    // Hand-overs in both directions are required where a leg of the ramp moves I by more than the codes
    // between a landing and the opposite threshold; where it moves I by less (the ss set: the DCO's
    // temperature coefficient there is about a third of ff's), a band that handed over one way can't
    // hand back within the temperature range, so one direction is required (either), and the miss of
    // the other is printed as unreachable, with the figures that show it.
    both = swing > real'(96 - int'(g_kb));
    chk("handover_up", up > 0 || (!both && dn > 0),
        $sformatf("%0d hand-overs up (I %0d..%0d; a leg moves I by about %.0f codes, %0d lie between a landing and the other threshold%s)",
                  up, i_min, i_max, swing, 96 - int'(g_kb), both ? "" : ": both directions unreachable in this range"));
    chk("handover_down", dn > 0 || (!both && up > 0),
        $sformatf("%0d hand-overs down (I %0d..%0d; a leg moves I by about %.0f codes, %0d lie between a landing and the other threshold%s)",
                  dn, i_min, i_max, swing, 96 - int'(g_kb), both ? "" : ": both directions unreachable in this range"));
  endtask

  // ---- case 7: Q changing at REFB's edge in acquisition
  int   qe_events, qe_steer_left;
  logic qe_on;
  real  t_refb_next;                             // the next REFB rising edge, as steered
  real  qe_t_forced;                             // the last REFB edge with Q forced random
  initial begin qe_events = 0; qe_on = 1'b0; qe_steer_left = STEER_CYCLES; t_refb_next = 0.0; qe_t_forced = -1.0e30; end

  always @(posedge divr) if (qe_on && rstn && state == S_ACQ) begin
    real t_d, t_r;
    t_d = $realtime;
    t_r = t_refb_next;
    if (t_r - t_d >= 0.0 && t_r - t_d <= QWIN_PS) begin
      qe_events++;
      qe_t_forced = t_r;
      fork
        begin
          real t_stop;
          t_stop = t_r + 20.0;
          force u_model.u_logic.q_tdc = rand32();
          while ($realtime + 10.0 < t_r) begin
            #10.0;
            force u_model.u_logic.q_tdc = rand32();
          end
          #(t_r - $realtime);
          force u_model.u_logic.q_tdc = rand32();   // at REFB's edge itself
          #(t_stop - $realtime);
          release u_model.u_logic.q_tdc;
        end
      join_none
    end
  end

  task automatic case_qedge(int n, real phase_frac);
    real t_lock, t_steer_end;
    int  acq_upd, bad_i, bad_b, bad_p, d_i, d_b, steer, bad_i_forced;
    logic [2:0] st_p;
    logic [6:0] i_p;
    logic [5:0] b_p;
    string first;
    qe_on = 1'b1;
    rs = rs ^ longint'(arg_int("seed", 1));
    cold(n, phase_frac, 32'd1);
    acq_upd = 0; bad_i = 0; bad_b = 0; bad_p = 0; steer = 0; bad_i_forced = 0;
    first = "";
    t_lock = -1.0;
    t_steer_end = -1.0;
    st_p = state; i_p = icode; b_p = band;
    t_refb_next = t_refb + T_REF_PS;
    while ($realtime < t_en + 20.0e6) begin
      tick();
      t_refb_next = t_refb + T_REF_PS;
      if (st_p == S_ACQ && state == S_ACQ) begin
        acq_upd++;
        d_i = int'(icode) - int'(i_p);
        d_b = int'(band) - int'(b_p);
        if (pcode > 5'd30) bad_p++;
        if (iabs(d_b) > 1) bad_b++;
        if (!((d_b == 0 && iabs(d_i) <= 1) || (d_b == 1 && iabs(d_i + int'(g_kb)) <= 1) || (d_b == -1 && iabs(d_i - int'(g_kb)) <= 1))) begin
          bad_i++;
          if ($realtime - qe_t_forced < 3.5 * T_REF_PS) bad_i_forced++;
        end
        if ((iabs(d_b) > 1 || pcode > 5'd30 || (d_b == 0 && iabs(d_i) > 1)) && first == "")
          first = $sformatf("at %.4f us: BAND %0d -> %0d, I %0d -> %0d, P %0d", us($realtime), b_p, band, i_p, icode, pcode);
      end
      // steering: REF's phase moved so that DIVR's next edge comes 0 to 40 ps before REFB's next edge
      if (state == S_ACQ && qe_steer_left > 0) begin
        real t_dn, want, x;
        qe_steer_left--;
        steer++;
        t_dn = t_divr + real'(n) * 1000.0 / f_dco_ghz;
        while (t_dn < $realtime) t_dn += real'(n) * 1000.0 / f_dco_ghz;
        want = t_dn + 40.0 * real'(rand32() % 1001) / 1000.0;
        x = want - t_refb_next;
        x = x - T_REF_PS * $floor((x + T_REF_PS / 2.0) / T_REF_PS);
        if (x > 200.0) x = 200.0;
        if (x < -200.0) x = -200.0;
        ref_phase_ps = ref_phase_ps + x;
        t_refb_next = t_refb_next + x;
        if (qe_steer_left == 0) t_steer_end = $realtime;
      end
      if (lock && t_steer_end >= 0.0) begin
        t_lock = t_refb;
        break;
      end
      st_p = state; i_p = icode; b_p = band;
    end
    qe_on = 1'b0;
    $display("info %0d ACQ updates, %0d steered, %0d with Q forced random at REFB's edge", acq_upd, steer, qe_events);
    chk("q_at_edge", qe_events >= 20, $sformatf("%0d REFB edges in ACQ with DIVR's edge within %.0f ps before them and Q random (at least 20)",
                                                qe_events, QWIN_PS));
    chk("codes_acq", bad_i == 0 && bad_b == 0 && bad_p == 0,
        (bad_i + bad_b + bad_p == 0) ? $sformatf("%0d ACQ updates: P within 0..30, I one step at most, BAND one step at most", acq_upd)
                                     : $sformatf("%0d ACQ updates: %0d with I stepping wrongly (%0d within three cycles of a forced word), %0d with a far band, %0d with P > 30; first %s",
                                                 acq_upd, bad_i, bad_i_forced, bad_b, bad_p, first));
    chk("locks_after", t_lock >= 0.0,
        (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after the steering ended", us(t_lock - t_steer_end))
                        : (t_steer_end >= 0.0) ? $sformatf("LOCK not risen 20 us after EN, steering ended at %.3f us (state %0d)",
                                                           us(t_steer_end - t_en), state)
                                               : $sformatf("LOCK not risen 20 us after EN, steering never ended (state %0d)", state));
  endtask

  // ---- reference faults in lock (design review R25): a missing pulse, a runt, a loss of lock
  // Watches 2 us of updates after the disturbance: LOCK, state, REF_LOST, and |e| for its peak and the
  // recovery (updates from the disturbance until |e| <= 2 holds to the window's end).
  task automatic watch_fault(string what, real t_dist);
    int upd, peak, last_big, lock_low, not_track, lost, srch;
    logic [3:0] off0;
    off0 = u_model.u_logic.u_ext.offset;               // the edge counts' offset (rtl/edge_ext.sv)
    upd = 0; peak = 0; last_big = 0; lock_low = 0; not_track = 0; lost = 0; srch = 0;
    while ($realtime < t_dist + 2.0e6) begin
      tick();
      upd++;
      if (iabs(int'(e_q)) > peak) peak = iabs(int'(e_q));
      if (iabs(int'(e_q)) > 2) last_big = upd;
      if (!lock) lock_low++;
      if (state != S_TRACK) not_track++;
      if (state == S_SEARCH) srch++;
      if (ref_lost) lost++;
    end
    $display("info %s peak_e %0d recovery_updates %0d (updates in the 2 us window %0d; the edge counts' offset moved by %0d: the slip taken)",
             what, peak, last_big, upd, $signed(4'(u_model.u_logic.u_ext.offset - off0)));
    chk("lock_held", lock_low == 0, $sformatf("%0d of %0d updates with LOCK low", lock_low, upd));
    chk("no_band_search", srch == 0 && not_track == 0, $sformatf("%0d updates out of TRACK, %0d in band search", not_track, srch));
    chk("no_ref_lost", lost == 0, $sformatf("REF_LOST high at %0d updates", lost));
    chk("recovered", last_big < upd - CYC_US, $sformatf("|e| <= 2 from update %0d of %0d on (the last us of the window)", last_big, upd));
  endtask

  task automatic case_reffault(int n, string kind);
    real t_lock, t_dist;
    int  max_e, bad;
    cold(n, 0.0, 32'd1);
    wait_lock(12.0, t_lock);
    chk("locks", t_lock >= 0.0, (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN", us(t_lock - t_en))
                                                : "LOCK not risen 12 us after EN");
    if (t_lock < 0.0) return;
    hold(CYC_US / 2, max_e, bad);
    @(posedge refb);
    #10;
    t_dist = $realtime;
    if (kind == "miss") ref_skip_n = ref_skip_n + 1;    // the next pulse left out
    else begin
      ref_runt_ps = 100.0;
      ref_runt_n = ref_runt_n + 1;                      // a 100 ps runt after the next pulse
    end
    watch_fault(kind == "miss" ? "missing_pulse" : "runt_100ps", t_dist);
  endtask

  task automatic case_lockloss(int n);
    real t_lock, t_step, t_fall, t_relock;
    int  max_e, bad, run, run_at_fall, st_after, srch, oe_relock;   // oe_relock: counted, not checked here
    cold(n, 0.0, 32'd1);
    wait_lock(12.0, t_lock);
    chk("locks", t_lock >= 0.0, (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN", us(t_lock - t_en))
                                                : "LOCK not risen 12 us after EN");
    if (t_lock < 0.0) return;
    hold(CYC_US / 2, max_e, bad);
    @(posedge refb);
    #10;
    ref_phase_ps = ref_phase_ps + 0.5 * T_REF_PS;       // REF_IN's phase steps by half a period
    t_step = $realtime;
    run = 0;
    run_at_fall = -1;
    t_fall = -1.0;
    st_after = -1;
    srch = 0;
    oe_relock = 0;
    while ($realtime < t_step + 2.0e6) begin
      tick();
      run = sat_q ? run + 1 : 0;
      if (!lock) begin
        t_fall = t_refb;
        run_at_fall = run;
        st_after = state;
        break;
      end
    end
    chk("lock_falls", t_fall >= 0.0 && run_at_fall >= 8,
        (t_fall >= 0.0) ? $sformatf("LOCK fell %0d cycles after the step, after %0d consecutive saturated updates (8 needed)",
                                    int'((t_fall - t_step) / T_REF_PS + 0.5), run_at_fall)
                        : "LOCK still high 2 us after the step");
    chk("to_acq", st_after == int'(S_ACQ), $sformatf("state %0d at LOCK's fall (2: acquisition on the band it has)", st_after));
    if (t_fall < 0.0) return;
    wait_relock(t_fall, t_relock, srch, oe_relock);
    chk("relock_5us", t_relock >= 0.0,
        (t_relock >= 0.0) ? $sformatf("LOCK rose again %.3f us after its fall", us(t_relock - t_fall))
                          : $sformatf("LOCK not risen 5 us after its fall (state %0d)", state));
    if (t_relock >= 0.0)
      $display("info relock_us %.3f (from LOCK's fall to its rise)", us(t_relock - t_fall));
    chk("no_band_search", srch == 0, $sformatf("band search (state 1) at %0d updates before relock", srch));
    if (t_relock >= 0.0) begin
      hold(CYC_US, max_e, bad);
      chk("held_2lsb", bad == 0, $sformatf("1 us after relock: max |e| %0d, %0d bad updates", max_e, bad));
    end else
      chk("held_2lsb", 1'b0, "not relocked");
  endtask


  // ---- case 8: the hand-over's residual (design review R24) ----
  // The model's DCO at P = 15 without the temperature factor: model/dco_m.sv's equations on the table the
  // DCO reads (u_model.f_band_ghz), so that a case can place N f_ref at an I code of a band.
  function automatic real ho_at_band(int b, real x16, real x26);
    real f16, f26, w;
    f16 = u_model.f_band_ghz[u_model.prm.band_n16];
    f26 = u_model.f_band_ghz[u_model.prm.band_n26];
    if (f26 == f16) return x26;
    w = (u_model.f_band_ghz[b] - f16) / (f26 - f16);
    if (w < 0.0) w = 0.0;
    if (w > 1.0) w = 1.0;
    return x16 + w * (x26 - x16);
  endfunction

  function automatic real ho_ki_rel(int b);
    return ho_at_band(b, u_model.prm.ki_mhz_n16 / (1000.0 * u_model.f_band_ghz[u_model.prm.band_n16]),
                      u_model.prm.ki_mhz_n26 / (1000.0 * u_model.f_band_ghz[u_model.prm.band_n26]));
  endfunction

  function automatic real ho_f(int b, real i);
    return u_model.f_band_ghz[b] * (1.0 + ho_ki_rel(b) * (i - 64.0));
  endfunction

  // the DCO's temperature that puts N f_ref at I = i in band b (P = 15)
  function automatic real ho_temp(int n, int b, real i);
    return u_model.prm.temp_c + (real'(n) * 0.25 / ho_f(b, i) - 1.0) / (u_model.prm.tempco_ppm_c * 1e-6);
  endfunction

  // the model's band step in I codes from band b at I = i to band bn (the code in bn of the same frequency)
  function automatic real ho_step(int b, int bn, real i);
    real i_bn;
    i_bn = 64.0 + (ho_f(b, i) / u_model.f_band_ghz[bn] - 1.0) / ho_ki_rel(bn);
    return (bn > b) ? i - i_bn : i_bn - i;
  endfunction

  // One hand-over: the warm start (PRESET: BAND b, I 111 up or 17 down, P 15, the integrator one I code
  // toward the threshold, the gains ga, gbb, gk and KB_I kb written; with restart, KB_I changed and back,
  // so that both directions' steps restart from kb, else the steps learnt by the last crossings stay)
  // with the DCO's temperature putting N f_ref at I 112 (up) or 16 (down); after LOCK and 20 updates,
  // the temperature moves N f_ref by 0.001 I codes a cycle toward the threshold until BAND steps, then
  // holds; a reference phase step of step_lsb TDC steps (0: none) read first by the k-th update after
  // the hand-over's, and 250 updates more. From LOCK's rise to the end: LOCK high on every update, and
  // with line, |e| <= 15 and not saturated. c1, c2: the corrections of I (filter monitor).
  task automatic ho_one(string tag, int n, bit up, int b, logic [15:0] ga, logic [15:0] gbb, logic [15:0] gk,
                        logic [6:0] kb, bit restart, bit line, int k, int step_lsb, output int c1, output int c2);
    real t_lock, i_t, t_c;
    int  i_pre, low, outside, max_e, e0, jump, ho_i, ho_at, n_upd;
    string e_seq;
    logic [5:0] b_ho;
    i_pre = up ? 111 : 17;
    wr(3'd2, {14'd0, 5'd15, 7'(i_pre), 6'(b)});
    wr(3'd3, up ? 32'((gk + 16'd8) >> 4) : 32'(-((gk + 16'd8) >> 4)));   // integrator: one I code in P codes
    wr(3'd4, {gbb, ga});
    wr(3'd0, 32'd2);                             // PRESET, EN low: IDLE, the codes show the presets
    i_t = up ? real'(i_pre) + 1.0 : real'(i_pre) - 1.0;
    temp_ovr = 1'b1;
    temp_c = ho_temp(n, b, i_t);
    if (restart) wr(3'd5, {9'd0, 7'(kb + 7'd1), gk});
    wr(3'd5, {9'd0, kb, gk});
    wr(3'd0, 32'd3);                             // EN | PRESET: the warm start
    t_en = t_write;
    wait_lock(12.0, t_lock);
    if (t_lock < 0.0) begin
      chk({tag, "_lock_held"}, 1'b0, $sformatf("warm start at BAND %0d I %0d: LOCK not risen 12 us after EN", b, i_pre));
      c1 = 0; c2 = 0;
      return;
    end
    low = 0; outside = 0; max_e = 0; n_upd = 0;
    ho_at = -1; ho_i = 0; b_ho = band; e0 = 0; jump = 0; e_seq = "";
    for (int c = 0; c < 20 + 2500 + k + 250; c++) begin
      if (c >= 20 && ho_at < 0) begin
        i_t = up ? i_t + 0.001 : i_t - 0.001;
        temp_c = ho_temp(n, b, i_t);
      end
      if (ho_at >= 0 && c == ho_at + k && step_lsb != 0) begin     // after update k - 1: read first by update k
        e0 = int'(e_q);
        ref_phase_ps = ref_phase_ps + real'(step_lsb) * u_model.prm.tdc_step_ps;
      end
      tick();
      n_upd++;
      if (!lock) low++;
      if (iabs(int'(e_q)) > 15 || sat_q) outside++;
      if (iabs(int'(e_q)) > max_e) max_e = iabs(int'(e_q));
      if (ho_at >= 0 && c == ho_at + k && step_lsb != 0) jump = int'(e_q) - e0;
      if (ho_at >= 0 && c <= ho_at + 16) e_seq = {e_seq, $sformatf(" %0d", e_q)};
      if (ho_at < 0 && band != b) begin
        ho_at = c;
        b_ho = band;
        ho_i = icode;
        e_seq = $sformatf("%0d", e_q);
      end
      if (ho_at < 0 && c >= 20 + 2500) break;
      if (ho_at >= 0 && c >= ho_at + k + 250) break;
    end
    c1 = fr_c[0];
    c2 = fr_c[1];
    $display("info handover %s: BAND %0d -> %0d (I %0d after it; the model's step there %.2f I codes, KB_I %0d), %.2f C; step %0d TDC steps at update %0d after it (e moved %0d); corrections C %0d, %0d; max |e| %0d; the direction's step %0d after; e from the hand-over's update on:%s",
             tag, b, b_ho, ho_i, ho_step(b, up ? b + 1 : b - 1, up ? 111.0 : 17.0), kb, temp_c, step_lsb, k, jump,
             c1, c2, max_e, up ? u_model.u_logic.u_seq.kb_up : u_model.u_logic.u_seq.kb_dn, e_seq);
    chk({tag, "_handover"}, ho_at >= 0 && b_ho == (up ? 6'(b + 1) : 6'(b - 1)),
        (ho_at >= 0) ? $sformatf("BAND %0d -> %0d, %0d updates into the drift", b, b_ho, ho_at - 20)
                     : $sformatf("no hand-over in 2500 updates of drift (I %0d)", icode));
    chk({tag, "_lock_held"}, low == 0, $sformatf("LOCK low on %0d of %0d updates from LOCK's rise", low, n_upd));
    if (line)
      chk({tag, "_inside_line"}, outside == 0, $sformatf("max |e| %0d, %0d updates with |e| > 15 or saturated", max_e, outside));
    else
      $display("info handover %s: max |e| %0d, %0d updates with |e| > 15 or saturated (not a check: see case_handover)", tag, max_e, outside);
  endtask

  // A run: cold start at N (the gains calibrated), then hand-overs one way (+up=1 up, else down) from
  // warm starts with those gains, from the band whose temperature for N f_ref at the warm start's code
  // (and 2.5 I codes on) lies within -40 .. 125 C, the one nearest the set's own temperature:
  //   first         the first crossing, KB_I restarted: the residual of the set's own band step, C printed
  //   kK_p12, _m12  later crossings (the step learnt), a phase step of +12 / -12 TDC steps read first at
  //                 update K = 2, 5, 11 after the hand-over: LOCK high, |e| <= 15 (design review R24)
  //   first_kK_p8   first crossings with +-8 TDC steps at K = 2, 3 (the review's failing case): LOCK high,
  //                 |e| <= 15
  //   first_kK_p12  first crossings with +-12 at K = 2, 5, 11: LOCK high, |e| <= 15 (the residual's own
  //                 drift, up to 3 codes a cycle, adds to the step: where |e| reaches the line's end the
  //                 check fails and stands as a listed miss, tests/cases/logic_listed_misses.txt)
  //   exact         the model's band step made exact (the next band's table entry set so that the step
  //                 at I = 111 up, 17 down is KB_I): both corrections read C = 0.
  task automatic case_handover(int n, bit up);
    real t_lock, t_best, t_b, t_e;
    int  b_best, c1, c2, ks[3], ss[2], max_e, bad;
    logic [15:0] ga, gbb, gk;
    logic [6:0]  kb;
    string dir;
    ks = '{2, 5, 11};
    ss = '{12, -12};
    dir = up ? "up" : "down";
    cold(n, 0.0, 32'd1);
    wait_lock(12.0, t_lock);
    chk("locks", t_lock >= 0.0, (t_lock >= 0.0) ? $sformatf("LOCK rose %.3f us after EN", us(t_lock - t_en))
                                                : "LOCK not risen 12 us after EN");
    if (t_lock < 0.0) return;
    hold(50, max_e, bad);
    ga = g_a; gbb = g_b; gk = g_kikp; kb = u_model.u_logic.kb_base;
    b_best = -1;
    t_best = 0.0;
    for (int b = up ? 0 : 1; b < (up ? 63 : 64); b++) begin
      t_b = ho_temp(n, b, up ? 112.0 : 16.0);
      t_e = ho_temp(n, b, up ? 114.5 : 13.5);          // where the drift may take it
      if (t_b >= -40.0 && t_b <= 125.0 && t_e >= -40.0 && t_e <= 125.0
          && (b_best < 0 || (t_b - u_model.prm.temp_c) ** 2 < (t_best - u_model.prm.temp_c) ** 2)) begin
        b_best = b;
        t_best = t_b;
      end
    end
    $display("info handover %s at N = %0d: locked in BAND %0d I %0d; calibrated a %.4f b %.5f K_I/K_P %.3f KB_I %0d; hand-overs from BAND %0d at %.2f C",
             dir, n, band, icode, real'(ga) / 4096.0, real'(gbb) / 65536.0, real'(gk) / 4096.0, kb, b_best, t_best);
    chk("band_found", b_best >= 0, (b_best >= 0) ? $sformatf("BAND %0d, %.2f C", b_best, t_best)
                                                 : "no band puts N f_ref near the threshold within -40 .. 125 C");
    if (b_best < 0) return;
    // the first crossing, with the calibrated KB_I: the residual of the set's own band step, learned
    ho_one("first", n, up, b_best, ga, gbb, gk, kb, 1'b1, 1'b1, 0, 0, c1, c2);
    // later crossings, with the direction's step learned: +-12 TDC steps 2, 5 and 11 updates after
    foreach (ks[i])
      foreach (ss[j])
        ho_one($sformatf("k%0d_%s12", ks[i], (ss[j] > 0) ? "p" : "m"), n, up, b_best, ga, gbb, gk, kb, 1'b0, 1'b1, ks[i], ss[j], c1, c2);
    // first crossings (KB_I restarted) with +-8 TDC steps 2 and 3 updates after: design review R24's case
    foreach (ss[j])
      for (int k = 2; k <= 3; k++)
        ho_one($sformatf("first_k%0d_%s8", k, (ss[j] > 0) ? "p" : "m"), n, up, b_best, ga, gbb, gk, kb, 1'b1, 1'b1, k, ss[j] * 2 / 3, c1, c2);
    // first crossings with +-12 TDC steps 2, 5 and 11 updates after: LOCK held (|e| printed, see above)
    foreach (ks[i])
      foreach (ss[j])
        ho_one($sformatf("first_k%0d_%s12", ks[i], (ss[j] > 0) ? "p" : "m"), n, up, b_best, ga, gbb, gk, kb, 1'b1, 1'b1, ks[i], ss[j], c1, c2);
    // the model's band step made exact at the hand-over's code: the next band's table entry (a few
    // fixed-point passes, since the interpolated integral step follows the entry)
    begin
      int  bn;
      real ih, f_was;
      bn = up ? b_best + 1 : b_best - 1;
      ih = up ? 111.0 : 17.0;
      f_was = u_model.f_band_ghz[bn];
      for (int it = 0; it < 8; it++)
        u_model.f_band_ghz[bn] = ho_f(b_best, ih) / (1.0 + ho_ki_rel(bn) * ((up ? ih - real'(kb) : ih + real'(kb)) - 64.0));
      #1;
      $display("info handover exact: band %0d's table entry %.6f -> %.6f GHz (the DCO reads %.6f): the model's step %.4f I codes at I = %.0f, KB_I %0d",
               bn, f_was, u_model.f_band_ghz[bn], u_model.u_dco.f_band_ghz[bn], ho_step(b_best, bn, ih), ih, kb);
    end
    ho_one("exact", n, up, b_best, ga, gbb, gk, kb, 1'b1, 1'b1, 0, 0, c1, c2);
    chk("exact_c0", c1 == 0 && c2 == 0, $sformatf("on the model's exact band step: corrections C %0d, %0d (0 and 0 wanted)", c1, c2));
  endtask

  // ---- the run
  initial begin
    string which;
    int    n;
    real   phase_frac;
    n_fail = 0;
    if (!$value$plusargs("case=%s", which)) $fatal(1, "logic_bench: no +case");
    n = arg_int("n", 26);
    trace = arg_int("trace", 0);
    phase_frac = arg_real("phase", 0.0);
    $display("info case %s n %0d phase %.3f", which, n, phase_frac);
    case (which)
      "cold":    case_cold(n, phase_frac);
      "calfail": case_calfail(n, phase_frac);
      "gains":   case_gains(n);
      "nsel":    case_nsel(n);
      "refstop": case_refstop(n, arg_real("stop_us", 2.0));
      "temp":    case_temp(n, arg_real("ramp_us", 100.0));
      "qedge":   case_qedge(n, phase_frac);
      "refmiss": case_reffault(n, "miss");
      "refrunt": case_reffault(n, "runt");
      "lockloss": case_lockloss(n);
      "handover": case_handover(n, arg_int("up", 1) != 0);
      default:   $fatal(1, "logic_bench: unknown case %s", which);
    endcase
    chk("dualpath_invariant", inv_bad == 0 && inv_cycles > 0,
        (inv_bad == 0) ? $sformatf("q = +1 only with P = 30, q = -1 only with P = 0, P <= 30 on all %0d updates", inv_cycles)
                       : $sformatf("%0d of %0d updates break it; %s", inv_bad, inv_cycles, inv_first));
    chk("model_asserts", n_assert == 0, $sformatf("%0d block-model assertion reports", n_assert));
    if (which != "gains")                        // (the gains case judges the same as no_jump)
      chk("filter_equations", fr_bad == 0,
          (fr_bad == 0) ? $sformatf("P, q, I and the integrator follow the equations on all %0d TRACK updates (%0d hand-over corrections of I)", fr_n, fr_corr)
                        : $sformatf("%0d of %0d TRACK updates off the equations; %s", fr_bad, fr_n, fr_first));
    begin
      logic [31:0] cr;
      rd(3'd7, cr);
      $display("info gains in use at the end: a %.4f b %.5f K_I/K_P %.3f KB_I %0d (CAL_FAIL %0d; CALRES P_T %.3f k_P %.6f)",
               real'(g_a) / 4096.0, real'(g_b) / 65536.0, real'(g_kikp) / 4096.0, g_kb, cal_fail,
               real'(cr[15:0]) / 256.0, real'(cr[31:16]) / 1048576.0);
    end
    $display("info tdc_sat_reads %0d", n_tdc_sat);
    $display("info sim_us %.4f", us($realtime));
    $display("failed_checks %0d", n_fail);
    $display("case_done");
    $finish;
  end
endmodule
