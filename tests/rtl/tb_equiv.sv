// Lock-step equivalence of the shipped logic (rtl/adpll_logic.sv) with the logic as it landed before the
// timing restructure (tests/cases/ref_rtl/, modules prefixed ref_ by tests/rtl/ref_prefix.py).
//
// Both take the same inputs, from a fixed seed, and every output is compared just before every REFB rising
// edge (reg_rdata at a reg_addr drawn afresh each cycle), with the integrator s and the rounded filter
// output yi besides. The inputs come in episodes of a few hundred to some twenty thousand cycles, each
// from a reset at a random instant, each one of:
//   loop    the logic closed around a plant of a few lines (DCO frequency from BAND, I and P, a divider
//           of N = 16 + NSEL, the TDC word as REF's level down a 32-tap line at each DIVR edge, the DCO's
//           waveform down the line at REF's edge while CAL = 1), cold (EN) or warm (EN|PRESET), with a
//           temperature-like drift and a little of the disturbances below mixed in
//   track   warm starts around a phase plant (one DIVR edge a cycle, REF's edge at the phase down the
//           line), I preset near the hand-over thresholds and a drift toward them: lock, hand-overs and
//           their corrections; now and then tiny gains, whose small integers meet the hand-over's
//           thresholds exactly
//   gains   the track plant with random gains, KB_I, presets and integrator presets (saturating the
//           integrator and the filter output)
//   filter  warm starts at random codes and integrator presets, the gains rewritten at random every few
//           dozen cycles (any 16-bit a, b, K_I/K_P), one DIVR edge a cycle and random words of every code,
//           in the line and at its ends: the filter's, the quantizer's and the hand-over's arithmetic
//           across their ranges, the integrator at and beyond its limits
//   words   random register writes (EN, PRESET, GAIN_OVR, NSEL, presets, gains), thermometer words
//           with bubbles, words with REF's falling edge in the line, all ones, all zeros, random words,
//           DIVR at random phases and rates (none to five edges a cycle), reset pulses
// Reference faults (design review R25, R26), in track episodes: now and then REF (and REFB) stops for 1
// to 300 periods while DIVR runs on, one edge a period on an empty line (a stop of one period is a
// missing pulse), and comes back at another phase; or an extra REFB pulse of 100 ps (a runt) comes in
// REF's low half. The words episodes' bursts of DIVR edges set the reference watchdog off as well.
// Prints coverage counts and the first mismatches; the last line is "N compared, M mismatches" (N REFB
// edges, M of them with any difference in an output). Verilator (--binary --timing). Plusargs, by hand:
// +cycles=N, +loop or +track (one kind of episode only), +trace (a line every 50 cycles).
`timescale 1ps/1ps
module tb_equiv;
  parameter int CYCLES = 2000000;
  localparam real T_REF = 4000.0;           // ps
  localparam real STEP  = 7.5;              // TDC tap, ps

  logic        refb = 1'b1, divr = 1'b0, rstn = 1'b1;
  logic [31:0] q_tdc = '0;
  logic        we = 1'b0;
  logic [2:0]  addr = '0;
  logic [31:0] wdata = '0;

  // ---- the two logics ----
  logic [31:0] rd_n, rd_r;
  logic [5:0]  band_n, band_r;
  logic [6:0]  i_n, i_r;
  logic [4:0]  p_n, p_r;
  logic [3:0]  nsel_n, nsel_r;
  logic        cal_n, cal_r, lock_n, lock_r, cf_n, cf_r, sat_n, sat_r, rl_n, rl_r, oe_n, oe_r;
  logic signed [6:0] e_n, e_r;
  logic signed [1:0] q_n, q_r;
  logic [2:0]  st_n, st_r;

  adpll_logic dut (
    .refb(refb), .divr(divr), .rstn(rstn), .q_tdc(q_tdc), .reg_we(we), .reg_addr(addr), .reg_wdata(wdata),
    .reg_rdata(rd_n), .band(band_n), .icode(i_n), .pcode(p_n), .nsel(nsel_n), .cal(cal_n), .lock(lock_n),
    .cal_fail(cf_n), .ref_lost(rl_n), .out_en(oe_n), .e_q(e_n), .q_q(q_n), .sat_q(sat_n), .state(st_n));
  ref_adpll_logic ref0 (
    .refb(refb), .divr(divr), .rstn(rstn), .q_tdc(q_tdc), .reg_we(we), .reg_addr(addr), .reg_wdata(wdata),
    .reg_rdata(rd_r), .band(band_r), .icode(i_r), .pcode(p_r), .nsel(nsel_r), .cal(cal_r), .lock(lock_r),
    .cal_fail(cf_r), .ref_lost(rl_r), .out_en(oe_r), .e_q(e_r), .q_q(q_r), .sat_q(sat_r), .state(st_r));

  wire [91:0] outs_n = {rd_n, band_n, i_n, p_n, nsel_n, cal_n, lock_n, cf_n, rl_n, oe_n, e_n, q_n, sat_n, st_n};
  wire [91:0] outs_r = {rd_r, band_r, i_r, p_r, nsel_r, cal_r, lock_r, cf_r, rl_r, oe_r, e_r, q_r, sat_r, st_r};
  wire signed [23:0] s_n = dut.s_q, s_r = ref0.s_q;
  wire signed [11:0] yi_n = dut.yi, yi_r = ref0.yi;

  // ---- random numbers (fixed seed) ----
  int unsigned rs = 32'd20260311;
  function automatic int unsigned rnd();
    rs = rs ^ (rs << 13);
    rs = rs ^ (rs >> 17);
    rs = rs ^ (rs << 5);
    return rs;
  endfunction
  function automatic int unsigned rn(input int unsigned n);   // 0 .. n - 1
    return rnd() % n;
  endfunction
  function automatic bit chance(input int unsigned per_mille);
    return rn(1000) < per_mille;
  endfunction

  // ---- counts ----
  longint n_cmp = 0, n_mis = 0, n_int = 0;
  longint cov_state [8];
  longint cov_hodrop = 0, cov_horst = 0, cov_hosat = 0;   // the hand-over's jump test (design review R24)
  longint cov_lock = 0, cov_ho = 0, cov_hocor = 0, cov_calok = 0, cov_calfail = 0, cov_ssat = 0, cov_q = 0;
  longint cov_fresh0 = 0, cov_dir = 0, cov_reset = 0, cov_we = 0;
  longint cov_stop = 0, cov_runt = 0, cov_lost = 0, cov_lost_s = 0, cov_slip = 0;

  // ---- the plant (episode modes loop and gains) ----
  real f_ghz, drift, drate, kp_mhz, ki_mhz, kb_mhz, f0_ghz;
  real t_now, dco_ph;
  int  n_div;
  int  mode;               // 0 loop, 1 gains, 2 words, 3 track, 4 filter
  real phi;                // mode 3: the phase, TDC steps from code 16
  int  noise;              // per mille of cycles with a word or DIVR disturbance
  bit  plant_ok;

  function automatic real f_dco();
    return f0_ghz + ((real'(band_r) - 32.0) * kb_mhz + (real'(i_r) - 64.0) * ki_mhz
                     + (real'(p_r) - 15.0) * kp_mhz) / 1000.0 + drift;
  endfunction

  // REF's level at absolute time t (ps): REFB rises at multiples of T_REF, REF rises half a period later
  function automatic bit ref_at(input real t);
    real u;
    u = t - T_REF * $floor(t / T_REF);
    return u >= T_REF / 2.0;
  endfunction

  function automatic logic [31:0] tdc_word(input real t);
    logic [31:0] w;
    for (int k = 0; k < 32; k++) w[k] = ref_at(t - STEP * real'(k));
    if (chance(20)) w[rn(32)] ^= 1'b1;                      // a bubble
    return w;
  endfunction

  function automatic logic [31:0] cal_word(input real t, input real ph0, input real fghz);
    logic [31:0] w;
    for (int k = 0; k < 32; k++) begin
      real ph;
      ph = ph0 - (STEP * real'(k)) * fghz / 1000.0;
      w[k] = (ph - $floor(ph)) < 0.5;
    end
    if (chance(10)) w[rn(32)] ^= 1'b1;
    return w;
  endfunction

  function automatic logic [31:0] odd_word();
    int c;
    case (rn(7))
      0: return '1;
      1: return '0;
      2: return rnd();
      3: begin c = rn(33); return (c == 32) ? '1 : ((32'd1 << c) - 32'd1); end
      4: begin c = 1 + rn(31); return ~((32'd1 << c) - 32'd1); end      // REF's falling edge in the line
      5: begin c = rn(33); return ((c == 32) ? '1 : ((32'd1 << c) - 32'd1)) ^ (32'd1 << rn(32)) ^ (32'd1 << rn(32)); end
      default: begin c = 8 + rn(17); return (32'd1 << c) - 32'd1; end
    endcase
  endfunction

  // ---- register writes ----
  task automatic reg_rand();
    addr  = 3'(rn(8));
    wdata = rnd();
    case (addr)
      3'd0: wdata[2:0] = (mode == 2 || chance(100)) ? 3'(rn(8)) : {2'(rn(4)), 1'b1};   // loops keep EN
      3'd1: wdata[4:0] = chance(800) ? 5'(16 + rn(11)) : 5'(rn(32));
      default: ;
    endcase
    we = 1'b1;
  endtask

  // what a loop or gains episode writes at its start, one register a cycle
  logic [31:0] boot_w [8];
  logic [2:0]  boot_a [8];
  int          boot_n, boot_k;
  task automatic plan_episode();
    int nn, pb, pi, pp;
    boot_n = 0;
    nn = (mode == 2) ? 16 + rn(11) : (rn(3) == 0 ? 16 : rn(2) == 0 ? 20 : 26);
    if (mode == 3) mode = 3;
    n_div = nn;
    boot_a[boot_n] = 3'd1; boot_w[boot_n] = 32'(nn); boot_n++;
    if (mode == 1 || mode == 4) begin
      boot_a[boot_n] = 3'd4; boot_w[boot_n] = rnd(); boot_n++;
      boot_a[boot_n] = 3'd5; boot_w[boot_n] = {9'd0, 7'(rn(128)), 16'(rnd())}; boot_n++;
      boot_a[boot_n] = 3'd3; boot_w[boot_n] = {16'd0, 16'(rnd())}; boot_n++;
      pb = rn(64);
      pi = rn(128);
      pp = rn(32);
      boot_a[boot_n] = 3'd2; boot_w[boot_n] = {14'd0, 5'(pp), 7'(pi), 6'(pb)}; boot_n++;
    end else begin
      // the registers' gains near their defaults, or a plausible calibration's; presets anywhere in
      // I's range (near the hand-over thresholds too), the plant's frequency right at them (warm starts)
      pb = 20 + rn(25);
      pi = (rn(2) == 0) ? 20 + rn(89) : (rn(2) == 0) ? 98 + rn(12) : 18 + rn(12);
      if (mode == 3 && rn(2) == 0) pi = rn(2) == 0 ? 106 + rn(6) : 17 + rn(6);   // a hand-over soon
      pp = 10 + rn(11);
      boot_a[boot_n] = 3'd4; boot_w[boot_n] = {16'(700 + rn(800)), 16'(3500 + rn(4000))}; boot_n++;
      boot_a[boot_n] = 3'd5; boot_w[boot_n] = {9'd0, 7'(18 + rn(20)), 16'(16000 + rn(24000))}; boot_n++;
      boot_a[boot_n] = 3'd2; boot_w[boot_n] = {14'd0, 5'(pp), 7'(pi), 6'(pb)}; boot_n++;
      boot_a[boot_n] = 3'd3; boot_w[boot_n] = {16'd0, 16'($signed(rn(801)) - 400)}; boot_n++;
    end
    // CTRL last: cold (EN), warm (EN|PRESET), with GAIN_OVR at times
    boot_a[boot_n] = 3'd0;
    boot_w[boot_n] = {29'd0, chance(250), (mode == 1 || mode == 3 || mode == 4) ? 1'b1 : chance(700), 1'b1};
    boot_n++;
    boot_k = 0;
    // the plant: the DCO's band table near 6.5 GHz / N = 26 scaled to N, so that some band locks
    f0_ghz = 0.25 * real'(nn) * (1.0 + (real'(rn(2001)) - 1000.0) * 2.0e-5);
    kb_mhz = 150.0 + real'(rn(60));
    ki_mhz = 5.0 + real'(rn(300)) / 100.0;
    kp_mhz = 0.7 + real'(rn(50)) / 100.0;
    phi = real'(rn(17)) - 8.0;
    f0_ghz = 0.25 * real'(nn) - ((real'(pb) - 32.0) * kb_mhz + (real'(pi) - 64.0) * ki_mhz
                                   + (real'(pp) - 15.0) * kp_mhz - (real'(rn(201)) - 100.0) * 0.03) / 1000.0;
    drift  = 0.0;
    // GHz a cycle, up to 30 kHz, mostly toward the hand-over threshold the preset I is nearer
    drate  = real'(200 + rn(801)) * ((mode == 3) ? 6.0e-8 : 3.0e-8) * ((pi >= 64) == chance(850) ? -1.0 : 1.0);
    noise  = (mode == 2) ? 1000 : rn(4) == 0 ? 0 : 1 + rn(30);
    dco_ph = 0.0;
  endtask

  // ---- one reference cycle: REFB rises at t0 (the edge just taken), the cycle's inputs follow ----
  real t0 = 0.0;
  task automatic compare();
    n_cmp++;
    if (outs_n !== outs_r) begin
      n_mis++;
      if (n_mis <= 10)
        $display("MISMATCH at edge %0d (t %0.0f ps): shipped %h, reference %h (state %0d/%0d, band %0d/%0d, I %0d/%0d, P %0d/%0d, rdata %h/%h @%0d)",
                 n_cmp, t0, outs_n, outs_r, st_n, st_r, band_n, band_r, i_n, i_r, p_n, p_r, rd_n, rd_r, addr);
    end
    if (s_n !== s_r || yi_n !== yi_r) begin
      n_int++;
      if (n_int <= 10) $display("INTERNAL at edge %0d: s %0d/%0d, yi %0d/%0d", n_cmp, s_n, s_r, yi_n, yi_r);
    end
  endtask

  task automatic coverage();
    cov_state[st_r]++;
    if (lock_r) cov_lock++;
    if (ref0.u_seq.ho_ph == 4'd1) cov_ho++;
    if (ref0.u_seq.ho_ph == 4'd3 || ref0.u_seq.ho_ph == 4'd11) cov_hocor++;
    if ((ref0.u_seq.ho_ph == 4'd3 || ref0.u_seq.ho_ph == 4'd11) && ref0.u_seq.ho_drop) cov_hodrop++;
    if ((ref0.u_seq.ho_ph == 4'd2 || ref0.u_seq.ho_ph == 4'd3) && ref0.u_seq.ho_jmp && !ref0.u_seq.ho_rst) cov_horst++;
    if (ref0.u_seq.ho_ph == 4'd3 && ref0.u_seq.ho_rst && ref0.u_seq.ho_e0 == ref0.u_seq.ho_ep1
        && (ref0.u_seq.ho_e0 == 7'sd16 || ref0.u_seq.ho_e0 == -7'sd16)) cov_hosat++;
    if (ref0.u_seq.state == 3'd3 && ref0.cal_done) begin
      if (ref0.cal_ok) cov_calok++; else cov_calfail++;
    end
    if (ref0.u_dlf.s1 != ref0.u_dlf.s1_raw) cov_ssat++;
    if (ref0.q != 2'sd0) cov_q++;
    if (!ref0.fresh) cov_fresh0++;
    if (ref0.dir != 2'b00) cov_dir++;
    if (ref0.wd_lost) cov_lost++;
    if (ref0.wd_lost_s) cov_lost_s++;
    if (ref0.slip) cov_slip++;
  endtask

  // ---- the cycle's events, in time order ----
  localparam int E_DIVR1 = 0, E_DIVR0 = 1, E_WORD = 2, E_RST1 = 3, E_RST0 = 4, E_REFB0 = 5, E_REFB1 = 6;
  real         ev_t [64];
  int          ev_k [64];
  logic [31:0] ev_w [64];
  int          ev_n;
  task automatic ev(input real t, input int k, input logic [31:0] w = '0);
    if (ev_n < 64 && t > 1.0 && t < 3998.0) begin
      ev_t[ev_n] = t; ev_k[ev_n] = k; ev_w[ev_n] = w; ev_n++;
    end
  endtask
  task automatic ev_run();
    real tl;
    for (int i = 1; i < ev_n; i++)                       // insertion sort by time
      for (int j = i; j > 0 && ev_t[j] < ev_t[j-1]; j--) begin
        real t; int k; logic [31:0] w;
        t = ev_t[j]; ev_t[j] = ev_t[j-1]; ev_t[j-1] = t;
        k = ev_k[j]; ev_k[j] = ev_k[j-1]; ev_k[j-1] = k;
        w = ev_w[j]; ev_w[j] = ev_w[j-1]; ev_w[j-1] = w;
      end
    tl = real'($realtime) - t0;
    for (int i = 0; i < ev_n; i++) begin
      if (ev_t[i] > tl) #(ev_t[i] - tl);
      tl = ev_t[i] > tl ? ev_t[i] : tl;
      case (ev_k[i])
        E_DIVR1: divr = 1'b1;
        E_DIVR0: divr = 1'b0;
        E_WORD:  q_tdc = ev_w[i];
        E_RST1:  rstn = 1'b1;
        E_RST0:  rstn = 1'b0;
        E_REFB1: refb = 1'b1;
        default: refb = 1'b0;
      endcase
    end
    #(3999.0 - tl);
  endtask

  initial begin
    int  ep_left, ncyc;
    int  stop_left;           // reference periods left of a stop (REF and REFB held, DIVR running)
    bit  stopped;             // this period is one of a stop
    real tdiv;                // the plant's next DIVR edge, ps from this cycle's REFB edge
    for (int k = 0; k < 8; k++) cov_state[k] = 0;
    mode = 0;
    plan_episode();
    ep_left = 0;
    tdiv = 2100.0;
    #100 rstn = 1'b0;         // reset, released mid-cycle
    #900 rstn = 1'b1;
    stop_left = 0;
    #2999;                    // t = 3999: just before the first edge
    ncyc = CYCLES;
    void'($value$plusargs("cycles=%d", ncyc));
    for (int cyc = 0; cyc < ncyc; cyc++) begin
      compare();
      coverage();
      if ($test$plusargs("trace") && cyc % 50 == 0)
        $display("rstn %0d ep %0d cyc %0d mode %0d st %0d lock %0d band %0d I %0d P %0d e %0d cal %0d f %0.4f drift %0.4f phi %0.1f q %h", rstn, ep_left, cyc, mode, st_r, lock_r, band_r, i_r, p_r, e_r, cal_r, f_ghz, drift, phi, q_tdc);
      // a reference fault now and then in a track episode: a stop (a missing pulse where it lasts one
      // period), back at another phase; or a runt
      if (stop_left == 0 && mode == 3 && ep_left > 400 && chance(2)) begin
        stop_left = chance(500) ? 1 : 2 + rn(299);
        cov_stop++;
      end
      #1 refb = 1'b1;         // (held high through a stop)
      t0 = real'($realtime);
      #9;
      ev_n = 0;
      stopped = (stop_left > 0);
      if (stopped) begin
        stop_left--;
        if (stop_left == 0) phi = real'(rn(81)) - 40.0;   // back at another phase
      end else begin
        ev(2000.0, E_REFB0);
        if (mode == 3 && chance(2)) begin                 // a runt in REF's low half
          real tr;
          tr = real'(200 + rn(1500));
          ev(tr, E_REFB0);
          ev(tr + 100.0, E_REFB1);
          cov_runt++;
        end
      end
      // ---- episodes: each starts from a reset at a random instant of its first cycle ----
      if (ep_left == 0) begin
        mode = (rn(10) < 3) ? 3 : (rn(10) < 3) ? 4 : rn(3);
        if ($test$plusargs("loop")) mode = 0;
        if ($test$plusargs("track")) mode = 3;
        plan_episode();
        ep_left = (mode == 2) ? 200 + rn(3000) : (mode == 3) ? 1500 + rn(6000) : 3000 + rn(20000);
        rstn = 1'b0;
        cov_reset++;
        ev(real'(200 + rn(3600)), E_RST1);
        tdiv = 1500.0 + real'(rn(2000));
      end else if (mode == 2 && chance(2)) begin            // a reset pulse inside an episode
        real tr;
        tr = real'(100 + rn(3000));
        ev(tr, E_RST0);
        ev(tr + real'(50 + rn(800)), E_RST1);
        cov_reset++;
      end
      ep_left--;
      // ---- register port, synchronous: set after the edge, taken at the next ----
      we = 1'b0;
      if (boot_k < boot_n && rstn) begin
        addr = boot_a[boot_k]; wdata = boot_w[boot_k]; we = 1'b1; boot_k++;
        if ($test$plusargs("trace")) $display("cyc %0d boot write %0d = %h", cyc, addr, wdata);
      end else if (mode == 3 && chance(3)) begin
        // tiny gains for a while (small integers: the hand-over's tests meet their thresholds exactly)
        addr = 3'(4 + rn(2));
        wdata = (addr == 3'd4) ? {16'(rn(4)), 16'(rn(8))} : {9'd0, 7'(20 + rn(10)), 16'(rn(4))};
        we = 1'b1;
      end else if (mode == 4 && chance(30)) begin
        // a new gain: a, b or K_I/K_P over their whole range, or a small a
        addr = 3'(4 + rn(2));
        wdata = rnd();
        if (addr == 3'd4 && chance(300)) wdata[15:0] = 16'(rn(16384));
        we = 1'b1;
      end else if (chance(mode == 2 ? 150 : (mode == 1 ? 3 : 1)))
        reg_rand();
      else
        addr = 3'(rn(8));
      if (we) cov_we++;
      // ---- the plant: DIVR at the DCO's divided period, each edge's word 150 ps later; in CAL the
      // DCO's waveform at REF's edge ----
      if (mode == 4) begin
        // one DIVR edge a cycle, a random word: any code, with bubbles, ends and odd words at times
        int c;
        logic [31:0] w;
        c = rn(33);
        w = (c == 32) ? '1 : ((32'd1 << c) - 32'd1);
        if (chance(100)) w[rn(32)] ^= 1'b1;
        if (chance(50)) w = odd_word();
        ev(2100.0 + real'(rn(40)), E_DIVR1);
        ev(2160.0, E_DIVR0);
        ev(2260.0, E_WORD, w);
      end else if (mode == 3 || mode == 1) begin
        // one DIVR edge a cycle, REF's edge at the phase phi down the line: the loop without its
        // frequency detector, always in the line's reach (lock, hand-overs, their corrections)
        real td;
        logic [31:0] w;
        int c;
        f_ghz = f_dco();
        td = 2100.0 + real'(rn(40));
        c = int'($floor(16.0 + phi + 0.5));
        c = (c < 0) ? 0 : (c > 32) ? 32 : c;
        if (stopped) c = 0;                                      // REF stopped: an empty line
        w = (c == 32) ? '1 : ((32'd1 << c) - 32'd1);
        if (chance(30)) w[rn(32)] ^= 1'b1;
        ev(td, E_DIVR1);
        ev(td + 30.0, E_DIVR0);
        ev(td + 150.0, E_WORD, w);
        phi = phi - (f_ghz - 0.25 * real'(n_div)) / (0.25 * real'(n_div)) * T_REF / STEP;
        if (phi > 40.0) phi = 40.0;
        if (phi < -40.0) phi = -40.0;
        drift = drift + drate;
        if (drift > 0.5 || drift < -0.5) drate = -drate;
      end else if (mode != 2) begin
        real tdv;
        f_ghz = f_dco();
        if (f_ghz < 0.5) f_ghz = 0.5;
        tdv = real'(n_div) / f_ghz * 1000.0;
        while (tdiv < 3940.0) begin
          real td;
          td = (tdiv < 10.0) ? 10.0 : tdiv;                // (an edge in the last cycle's end: now)
          ev(td, E_DIVR1);
          ev(td + 20.0 + real'(rn(20)), E_DIVR0);
          if (!cal_r) ev((td + 150.0 > 3990.0) ? 3990.0 : td + 150.0, E_WORD, tdc_word(t0 + td));
          tdiv = tdiv + tdv;
        end
        tdiv = tdiv - T_REF;
        if (cal_r) ev(2150.0, E_WORD, cal_word(t0 + 2000.0, dco_ph + 2000.0 * f_ghz / 1000.0, f_ghz));
        dco_ph = dco_ph + T_REF * f_ghz / 1000.0;
        dco_ph = dco_ph - $floor(dco_ph);
        // temperature-like drift, turning at +-250 MHz
        drift = drift + drate;
        if (drift > 0.25 || drift < -0.25) drate = -drate;
        if (tdiv < -8000.0 || tdiv > 8000.0) tdiv = 1000.0 + real'(rn(2000));
      end
      // ---- disturbances: DIVR edges at random phases (none to five), odd words ----
      if (mode == 2 || (mode != 4 && chance(noise))) begin
        int nd;
        nd = (mode == 3 || mode == 1 || mode == 4) ? 0 : rn(6);   // (modes 1, 3, 4 keep one DIVR edge a cycle)
        for (int k = 0; k < nd; k++) begin
          real td;
          td = real'(20 + rn(3940));
          ev(td, E_DIVR1);
          ev(td + real'(10 + rn(40)), E_DIVR0);
          if (chance(800))
            ev(td + real'(1 + rn(149)), E_WORD, (mode == 2 || chance(500)) ? odd_word() : tdc_word(t0 + td));
        end
        if (chance(300)) ev(real'(20 + rn(3950)), E_WORD, odd_word());
      end
      ev_run();
    end
    $display("coverage: IDLE %0d, SEARCH %0d, ACQ %0d, CAL %0d, TRACK %0d cycles; LOCK %0d; hand-overs %0d, their corrections %0d",
             cov_state[0], cov_state[1], cov_state[2], cov_state[3], cov_state[4], cov_lock, cov_ho, cov_hocor);
    $display("coverage: calibrations ok %0d, failed %0d; integrator saturated %0d; q != 0 %0d; no fresh word %0d; edge counts apart %0d; resets %0d; register writes %0d",
             cov_calok, cov_calfail, cov_ssat, cov_q, cov_fresh0, cov_dir, cov_reset, cov_we);
    $display("coverage: reference stops %0d (cycles with the watchdog's flag %0d, through REFB's flops %0d), runts %0d, slips taken %0d",
             cov_stop, cov_lost, cov_lost_s, cov_runt, cov_slip);
    $display("coverage: the corrections' updates with a jump (C dropped) %0d, first windows started again %0d, of them saturated at the line's end %0d",
             cov_hodrop, cov_horst, cov_hosat);
    $display("internal (s, yi) differences %0d", n_int);
    $display("%0d compared, %0d mismatches", n_cmp, n_mis);
  end
endmodule
