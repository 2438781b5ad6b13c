// Self-checking test of the model's block models against their equations, without the logic
// (`make test-model`; last line "N passed, M failed"). Stated block parameters below, not a corner's.
//   ref_src_m  edges on the grid; a phase step; stop and restart on the grid; a step back past an edge
//   refbuf_m   REF and REFB after the stated delay
//   dco_m      the frequency equation at several codes (mean period over many edges), the duty, and the
//              phase kept through a code change (the edge after it where the phase integral puts it)
//   div_m      N DCO rising edges a DIV cycle, N taken at the wrap
//   retime_m   DIVR after DIV by the stated delay
//   tdc_m      the code against the line equation across the line and beyond both ends, REF's falling
//              edge in the line (first taps 0), and the CAL mode's stretch of the DCO waveform
//   clkgate_m  EN switched at eight phases of the DCO period, and short EN pulses: CLKOUT carries the DCO's
//              rising edges from the third after EN rises, the first two after it falls and none later,
//              every pulse as long as the DCO's high time
`timescale 1ps / 1fs
module model_blocks_tb;
  int n_pass = 0, n_fail = 0;
  task automatic check(bit ok, string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL: %s", what);
    end
  endtask
  function automatic real absr(real x); return x < 0 ? -x : x; endfunction

  // ---- stated parameters
  localparam real STEP = 7.5, OFFSET = -120.0, T_REFBUF = 30.0, T_DIVR = 100.0, DUTY = 45.0;
  real f_band[64];
  // every real port is fed from a variable: Verilator 5.046 does not converge at time 0 with a literal on one
  real p_refbuf, p_divr, p_step, p_range, p_offset, p_kp16, p_ki16, p_kp26, p_ki26, p_duty, p_tempco, p_temp0;
  int  p_b16, p_b26;
  initial begin
    p_refbuf = T_REFBUF; p_divr = T_DIVR; p_step = STEP; p_range = 31.0 * STEP; p_offset = OFFSET + 15.5 * STEP;
    p_kp16 = 0.4; p_ki16 = 3.0; p_kp26 = 0.9; p_ki26 = 6.4; p_duty = DUTY; p_tempco = -500.0; p_temp0 = 25.0;
    p_b16 = 24; p_b26 = 40;
  end
  initial for (int b = 0; b < 64; b++) f_band[b] = 2.0 * $pow(1.03, real'(b));

  // ---- blocks
  logic gen, clkout;
  logic en, ref_in, ref_o, refb, dco, div, divr, cal, ok;
  real  phase, amp, fm, t0, jit, temp, f_ghz, kp_now;
  logic [5:0] band;
  logic [6:0] icode;
  logic [4:0] pcode;
  logic [3:0] nsel;
  logic [31:0] q;
  int   na[6], nsat;

  // the TDC's inputs are driven by the test directly (tdc_ref, tdc_divr, tdc_dco) for its part
  logic tdc_ref, tdc_divr, tdc_dco, use_blocks;
  ref_src_m u_src (.en(en), .phase_ps(phase), .mod_amp_ps(amp), .mod_f_mhz(fm), .mod_t0_ps(t0),
                   .jit_rms_ps(jit), .ref_in(ref_in));
  refbuf_m u_buf (.ref_in(ref_in), .t_refbuf_ps(p_refbuf), .t_refb_ps(p_refbuf), .ref_o(ref_o), .refb(refb), .n_assert(na[0]));
  dco_m u_dco (.ok(ok), .band(band), .icode(icode), .pcode(pcode), .temp_c(temp), .f_band_ghz(f_band),
               .kp_mhz_n16(p_kp16), .ki_mhz_n16(p_ki16), .kp_mhz_n26(p_kp26), .ki_mhz_n26(p_ki26),
               .band_n16(p_b16), .band_n26(p_b26), .duty_pct(p_duty), .tempco_ppm_c(p_tempco), .temp0_c(p_temp0),
               .dco(dco), .f_ghz(f_ghz), .kp_now_mhz(kp_now), .n_assert(na[1]));
  div_m u_div (.dco(dco), .nsel(nsel), .div(div), .n_assert(na[2]));
  retime_m u_ret (.div(div), .t_divr_ps(p_divr), .f_ghz(f_ghz), .divr(divr), .n_assert(na[3]));
  clkgate_m u_gate (.dco(dco), .en(gen), .clkout(clkout), .n_assert(na[5]));
  tdc_m u_tdc (.ref_i(tdc_ref), .divr(tdc_divr), .dco(tdc_dco), .cal(cal), .step_ps(p_step),
               .range_ps(p_range), .offset_ps(p_offset), .q(q), .n_sat(nsat), .n_assert(na[4]));

  // the DCO's equation, as dco_m states it
  function automatic real f_eq(int b, int i, int p, real tc);
    real w, kp_rel, ki_rel;
    w = (f_band[b] - f_band[24]) / (f_band[40] - f_band[24]);
    if (w < 0.0) w = 0.0;
    if (w > 1.0) w = 1.0;
    kp_rel = 0.4 / (1000.0 * f_band[24]) + w * (0.9 / (1000.0 * f_band[40]) - 0.4 / (1000.0 * f_band[24]));
    ki_rel = 3.0 / (1000.0 * f_band[24]) + w * (6.4 / (1000.0 * f_band[40]) - 3.0 / (1000.0 * f_band[24]));
    return f_band[b] * (1.0 + ki_rel * real'(i - 64) + kp_rel * real'(p - 15)) * (1.0 - 500e-6 * (tc - 25.0));
  endfunction

  // edge logs
  real r_in[$], r_o[$], r_b[$], d_r[$], d_f[$], v_r[$], w_r[$];
  always @(posedge ref_in) r_in.push_back($realtime);
  always @(posedge ref_o) r_o.push_back($realtime);
  always @(negedge refb) r_b.push_back($realtime);
  always @(posedge dco) d_r.push_back($realtime);
  always @(negedge dco) d_f.push_back($realtime);
  always @(posedge div) v_r.push_back($realtime);
  always @(posedge divr) w_r.push_back($realtime);
  real c_r[$], c_f[$];
  always @(posedge clkout) c_r.push_back($realtime);
  always @(negedge clkout) c_f.push_back($realtime);

  // the clock gate after EN changed at T_CHG (EN now LEVEL): CLKOUT's rising edges are the DCO's rising edges
  // after T_CHG from the third on (LEVEL 1) or the first two alone (LEVEL 0), and every CLKOUT pulse falls
  // with its DCO pulse; returns the number of edges wrong
  function automatic int gate_check(logic level, real tp);
    int bad, k0;
    real want[$];
    bad = 0;
    foreach (d_r[j]) begin
      if (level && j >= 2) want.push_back(d_r[j]);
      if (!level && j < 2) want.push_back(d_r[j]);
    end
    if (c_r.size() != want.size()) bad++;
    foreach (c_r[j]) if (j < want.size() && absr(c_r[j] - want[j]) > 1e-3) bad++;
    foreach (c_r[j]) begin
      k0 = -1;
      foreach (c_f[m]) if (k0 < 0 && c_f[m] > c_r[j]) k0 = m;
      if (k0 >= 0 && absr(c_f[k0] - c_r[j] - DUTY / 100.0 * tp) > 1e-3) bad++;
    end
    return bad;
  endfunction

  // one TDC read: REF rises at t_r, DIVR at t_r + dt; returns the code (ones)
  task automatic tdc_read(real dt, output int code, output logic [31:0] word);
    tdc_ref = 1'b0;
    tdc_divr = 1'b0;
    #1000;
    tdc_ref = 1'b1;
    if (dt > 0) #(dt);
    tdc_divr = 1'b1;
    #1;
    word = q;
    code = $countones(q);
    #500;
    tdc_divr = 1'b0;
    #1500;
    tdc_ref = 1'b0;
  endtask

  initial begin
    int code, expect_code, bad;
    logic [31:0] word;
    real f_meas, t_a, t_b, ph0, t_exp;
    #0;
    en = 0; gen = 0; phase = 1000.0; amp = 0; fm = 0; t0 = 0; jit = 0; temp = 25.0; ok = 0;
    band = 40; icode = 64; pcode = 15; nsel = 10; cal = 0;
    tdc_ref = 0; tdc_divr = 0; tdc_dco = 0;

    // ---- reference source and buffer
    en = 1;
    #20000;
    check(r_in.size() == 5 && absr(r_in[0] - 1000.0) < 1e-3 && absr(r_in[4] - 17000.0) < 1e-3,
          $sformatf("ref_src: edges on the grid (%0d edges, first %.3f)", r_in.size(), r_in[0]));
    check(absr(r_o[0] - r_in[0] - T_REFBUF) < 1e-3 && absr(r_b[0] - r_in[0] - T_REFBUF) < 1e-3,
          "refbuf: REF and REFB after the stated delay");
    phase = phase + 123.0;                 // step at 20 ns: the next edge at 21.123 ns
    #4000;
    check(absr(r_in[5] - 21123.0) < 1e-3, $sformatf("ref_src: phase step (edge at %.3f)", r_in[5]));
    en = 0;                                // stop at 24 ns
    #10000;
    check(r_in.size() == 6, "ref_src: stopped");
    en = 1;                                // restart at 34 ns: next slot 37.123 ns
    #4000;
    check(r_in.size() == 7 && absr(r_in[6] - 37123.0) < 1e-3, $sformatf("ref_src: restart on the grid (%.3f)", r_in[6]));
    #1000;                                 // at 39 ns, during the pulse: step back by 3 ns past the 41.123 edge
    phase = phase - 3000.0;
    #8000;
    check(r_in.size() >= 8 && absr(r_in[7] - 42123.0) < 1e-3,
          $sformatf("ref_src: a step back past an edge skips it (%.3f)", r_in[7]));
    en = 0;

    // ---- DCO: the frequency equation at several codes, and the duty
    ok = 1;
    for (int t = 0; t < 4; t++) begin
      int b, i, p;
      b = (t == 0) ? 40 : (t == 1) ? 24 : (t == 2) ? 33 : 55;
      i = (t == 0) ? 64 : (t == 1) ? 10 : (t == 2) ? 120 : 70;
      p = (t == 0) ? 15 : (t == 1) ? 0 : (t == 2) ? 30 : 22;
      band = b; icode = i; pcode = p;
      #2000;
      d_r.delete(); d_f.delete();
      #20000;
      f_meas = real'(d_r.size() - 1) * 1000.0 / (d_r[$] - d_r[0]);
      check(absr(f_meas / f_eq(b, i, p, 25.0) - 1.0) < 1e-6,
            $sformatf("dco: band %0d I %0d P %0d: %.6f GHz, equation %.6f", b, i, p, f_meas, f_eq(b, i, p, 25.0)));
      begin
        real tr, tf;
        tr = d_r[d_r.size() - 2];
        tf = d_f[$];
        foreach (d_f[j]) if (d_f[j] > tr) begin tf = d_f[j]; break; end
        check(absr((tf - tr) * f_meas / 1000.0 - DUTY / 100.0) < 1e-4, $sformatf("dco: duty %.3f %%", (tf - tr) * f_meas / 10.0));
      end
    end
    // temperature
    temp = 125.0;
    #2000;
    d_r.delete();
    #20000;
    f_meas = real'(d_r.size() - 1) * 1000.0 / (d_r[$] - d_r[0]);
    check(absr(f_meas / f_eq(55, 70, 22, 125.0) - 1.0) < 1e-6, $sformatf("dco: tempco (%.6f GHz)", f_meas));
    temp = 25.0;
    // phase kept through a code change: P 15 -> 30 a third of the way into a period
    band = 40; icode = 64; pcode = 15;
    #3000;
    @(posedge dco);
    t_a = $realtime;
    #(1000.0 / f_eq(40, 64, 15, 25.0) / 3.0);
    pcode = 30;
    @(posedge dco);
    t_exp = t_a + 1000.0 / f_eq(40, 64, 15, 25.0) / 3.0 + (2.0 / 3.0) * 1000.0 / f_eq(40, 64, 30, 25.0);
    check(absr($realtime - t_exp) < 0.002, $sformatf("dco: phase through a code change (%.4f against %.4f)", $realtime, t_exp));

    // ---- divider and retime: N = 26, then NSEL to 0 (N = 16) taken at the next wrap
    nsel = 10;
    #10000;
    d_r.delete(); v_r.delete(); w_r.delete();
    #20000;
    bad = 0;
    for (int k = 1; k < v_r.size(); k++) begin
      int cnt;
      cnt = 0;
      foreach (d_r[j]) if (d_r[j] > v_r[k - 1] + 0.001 && d_r[j] <= v_r[k] + 0.001) cnt++;
      if (cnt != 26) bad++;
    end
    check(v_r.size() >= 3 && bad == 0, $sformatf("div: 26 DCO edges a cycle (%0d cycles, %0d wrong)", v_r.size() - 1, bad));
    check(w_r.size() > 0 && absr(w_r[0] - v_r[0] - T_DIVR) < 1e-3, "retime: DIVR after DIV by the stated delay");
    nsel = 0;
    v_r.delete(); d_r.delete();
    #30000;
    bad = 0;
    for (int k = 2; k < v_r.size(); k++) begin
      int cnt;
      cnt = 0;
      foreach (d_r[j]) if (d_r[j] > v_r[k - 1] + 0.001 && d_r[j] <= v_r[k] + 0.001) cnt++;
      if (cnt != 16) bad++;
    end
    check(v_r.size() >= 4 && bad == 0, "div: N = 16 after NSEL = 0");

    // ---- TDC, tracking: code = ceil((dt + offset) / step) within the line, saturated beyond it
    bad = 0;
    for (real dt = 0.0; dt < 420.0; dt += 2.3) begin
      real x;
      tdc_read(dt, code, word);
      x = (dt + OFFSET + 15.5 * STEP) / STEP;
      expect_code = (x <= 0.0) ? 0 : (x > 32.0) ? 32 : int'($ceil(x));
      if (code != expect_code || word != ((code == 32) ? 32'hFFFFFFFF : ((32'd1 << code) - 1))) begin
        bad++;
        if (bad < 4) $display("tdc: dt %.1f: code %0d, equation %0d, word %h", dt, code, expect_code, word);
      end
    end
    check(bad == 0, "tdc: code against the line's equation, both ends saturated");
    // the lock point: t_REF - t_DIVR = OFFSET reads code 16
    tdc_read(-OFFSET, code, word);
    check(code == 16, $sformatf("tdc: code 16 at the lock point (%0d)", code));
    // REF's falling edge in the line: DIVR 2000 + 60 ps after REF's rise: the first taps read 0
    tdc_ref = 1'b1;
    #2000;
    tdc_ref = 1'b0;
    #60;
    tdc_divr = 1'b1;
    #1;
    check(q[0] == 1'b0 && q[31] == 1'b1, $sformatf("tdc: REF's falling edge in the line (word %h)", q));
    tdc_divr = 1'b0;
    #2000;

    // ---- TDC, calibration: Q[k] = DCO(t_REF - k step)
    cal = 1'b1;
    bad = 0;
    for (int r = 0; r < 6; r++) begin
      real tr;
      fork
        forever begin #(37.0 + 11.0 * r); tdc_dco = ~tdc_dco; end
        begin #(300.0 + 17.0 * r); tdc_ref = 1'b1; tr = $realtime; #1; end
      join_any
      disable fork;
      // check against the history the TDC kept: a toggle count from the fork's start
      for (int k = 0; k < 32; k++) begin
        real since;
        int toggles;
        since = real'(k) * STEP;
        toggles = int'($floor((300.0 + 17.0 * r - since) / (37.0 + 11.0 * r)));
        // level = start level XOR (toggles odd); start level is tdc_dco's level before this fork
        if (q[k] !== (start_lv[r] ^ toggles[0])) bad++;
      end
      tdc_ref = 1'b0;
      #500;
      start_lv[r + 1] = tdc_dco;
    end
    check(bad == 0, $sformatf("tdc: CAL mode reads the DCO down the line (%0d taps wrong)", bad));
    cal = 1'b0;

    // ---- clock gate: EN switched on and off at eight phases of the DCO period (a sixteenth of it, then
    // every eighth), at 6.5 GHz (band 40 of the stated table)
    begin
      real tp;
      int  bad_on, bad_off, bad_short, n_in;
      band = 40; icode = 64; pcode = 15;
      gen = 1'b0;
      #3000;
      tp = 1000.0 / f_eq(40, 64, 15, 25.0);
      bad_on = 0;
      bad_off = 0;
      for (int k = 0; k < 16; k++) begin
        @(posedge dco);
        #(tp * (real'(k / 2) + 0.5) / 8.0);
        d_r.delete(); d_f.delete(); c_r.delete(); c_f.delete();
        gen = ~gen;
        #(20.0 * tp);
        if (gen) bad_on += gate_check(1'b1, tp);
        else bad_off += gate_check(1'b0, tp);
      end
      check(bad_on == 0, $sformatf("clkgate: opens on the third DCO rising edge after EN, whole pulses (%0d wrong)", bad_on));
      check(bad_off == 0, $sformatf("clkgate: closes after two DCO rising edges, whole pulses (%0d wrong)", bad_off));
      // EN pulses of 0.2 to 1.5 DCO periods at eight phases: as many whole CLKOUT pulses as DCO rising edges
      // fell inside the EN pulse
      bad_short = 0;
      for (int k = 0; k < 8; k++) begin
        real w;
        w = tp * (0.2 + 0.19 * real'(k));
        @(posedge dco);
        #(tp * (real'(k) + 0.5) / 8.0);
        d_r.delete(); d_f.delete(); c_r.delete(); c_f.delete();
        gen = 1'b1;
        #(w);
        n_in = d_r.size();
        gen = 1'b0;
        #(10.0 * tp);
        if (c_r.size() != n_in || c_f.size() != n_in) bad_short++;
        foreach (c_r[j]) if (j < c_f.size() && absr(c_f[j] - c_r[j] - DUTY / 100.0 * tp) > 1e-3) bad_short++;
      end
      check(bad_short == 0, $sformatf("clkgate: short EN pulses give whole DCO pulses only (%0d wrong)", bad_short));
    end

    check(na[0] + na[1] + na[2] + na[3] + na[4] + na[5] == 0, $sformatf("no assertion reports (%0d %0d %0d %0d %0d %0d)",
          na[0], na[1], na[2], na[3], na[4], na[5]));
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
  logic start_lv[8];
  initial start_lv[0] = 1'b0;
endmodule
