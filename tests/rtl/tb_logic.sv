// RTL test of the shipped logic (rtl/adpll_logic.sv) through its register port, and of the co-simulation
// wrapper (rtl/adpll_cosim.sv: vector layout, boot writes, the go write's timing). Each check that fails
// prints one line; the last line is "N passed, M failed". A model of the filter in integers, written from
// the equations (not from the RTL), follows every update of the linear loop in the warm start (PRESET).
// The closed-loop cases around a model of the blocks are the logic bench's (benches/logic.py).
// Runs in Verilator (--binary --timing) and in Icarus (-g2012); GATE: on yosys's synthesised netlist.
`timescale 1ps/1ps
module tb_logic;
  // Gains of this test, written to the GAIN registers (not the defaults, so that the registers are seen
  // to reach the filter).
  parameter real A     = 1.30;
  parameter real B     = 0.0163;
  parameter real KI_KP = 4.0;
  parameter int  KB    = 23;

  localparam int ONE  = 65536;              // the integrator's 16 fraction bits
  localparam int A_FX = int'($rtoi(A * 4096.0 + 0.5));      // register formats
  localparam int B_FX = int'($rtoi(B * 65536.0 + 0.5));
  localparam int K_FX = int'($rtoi(KI_KP * 4096.0 + 0.5));
  localparam int S_FX = 32 * ONE;           // integrator limit, +-32 P codes
  localparam logic [31:0] LOCKQ = 32'h0000_FFFF;   // code 16: lock

  // ---- the logic's ports ----
  logic        refb = 1'b1, divr = 1'b0, rstn = 1'b1;
  logic [31:0] qw = LOCKQ;
  logic        we = 1'b0;
  logic [2:0]  addr = '0;
  logic [31:0] wdata = '0;
  logic [31:0] rdata;
  logic [5:0]  o_band;
  logic [6:0]  o_i;
  logic [4:0]  o_p;
  logic [3:0]  o_nsel;
  logic        o_cal, o_lock, o_cal_fail, o_sat, o_ref_lost, o_out_en;
  logic signed [6:0] o_e;
  logic signed [1:0] o_q;
  logic [2:0]  o_state;

  adpll_logic dut (
    .refb(refb), .divr(divr), .rstn(rstn), .q_tdc(qw),
    .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
    .band(o_band), .icode(o_i), .pcode(o_p), .nsel(o_nsel), .cal(o_cal), .lock(o_lock),
    .cal_fail(o_cal_fail), .ref_lost(o_ref_lost), .out_en(o_out_en), .e_q(o_e), .q_q(o_q), .sat_q(o_sat), .state(o_state));

  wire [43:0] outs = {o_band, o_i, o_p, o_nsel, o_cal, o_lock, o_cal_fail, o_ref_lost, o_out_en, o_e, o_q, o_sat, o_state};

  int n_pass = 0, n_fail = 0;
  int yi_pre;
  int a_fx = A_FX, b_fx = B_FX, k_fx = K_FX;   // gains the model uses

  // The integrator and the filter output, read inside the logic. GATE: the same test on yosys's
  // synthesised netlist, where the filter output has no name and is not read.
`ifdef GATE
  wire signed [23:0] dut_s  = dut.\u_dlf.s_q ;
  wire signed [11:0] dut_yi = '0;
`else
  wire signed [23:0] dut_s  = dut.u_dlf.s_q;
  wire signed [11:0] dut_yi = dut.yi;
`endif

  task automatic check(input string what, input logic signed [31:0] got, input int want);
    if (got === want) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end
  endtask

  // No X or Z bit (the reduction is X where any bit is).
  function automatic bit known(input logic [73:0] v);
    return (^v) !== 1'bx;
  endfunction

  task automatic check_true(input string what, input bit cond);
    if (cond) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s", what);
    end
  endtask

  // ---- model of the filter, from the equations ----
  int m_s, m_i, m_p, m_q, m_yi, m_band;

  function automatic int sat_s(input int v);
    if (v > S_FX) return S_FX;
    if (v < -S_FX) return -S_FX;
    return v;
  endfunction

  // The decoder's rules: Q[0] = 0 with two ones or more (REF's falling edge in the line) reads the
  // direction of the late flag two updates back (amb: 1 late, +16; 0 early, -16); Q[0] = 0 otherwise
  // reads -16; all ones reads +16; else ones - 16.
  function automatic int ref_decode(input logic [31:0] w, input bit amb = 1'b0);
    int n;
    n = 0;
    for (int k = 0; k < 32; k++) n += w[k];
    if (!w[0] && n >= 2) return amb ? 16 : -16;
    if (!w[0]) return -16;
    return n - 16;
  endfunction

  // One update: s1 = sat(s + b e), y = a e + s1, yi = floor(y + 1/2), limiter and quantizer at +-15,
  // I += q unless clamped (gb), s = sat(s1 - gb KI_KP). ho: the band hand-over's step of I (0: none).
  task automatic model_update(input int e, input int ho = 0);
    int s1, y, ylim, gb;
    s1   = sat_s(m_s + b_fx * e);
    y    = a_fx * 16 * e + s1;
    m_yi = (y + ONE / 2) >>> 16;            // floor(y + 1/2)
    m_q  = (m_yi >= 15) ? 1 : (m_yi <= -15) ? -1 : 0;
    ylim = (m_yi > 15) ? 15 : (m_yi < -15) ? -15 : m_yi;
    m_p  = ylim + 15;
    gb   = ((m_i + m_q) < 0 || (m_i + m_q) > 127) ? 0 : m_q;
    m_i  = m_i + gb + ho;
    m_s  = sat_s(s1 - gb * k_fx * 16);
  endtask

  function automatic int qcode(input int q);
    return (q == 1) ? 1 : (q == -1) ? -1 : 0;
  endfunction

  // Compare the outputs with the model after an update with error e.
  task automatic check_filter(input string tag, input int e, input bit sat);
    check({tag, ": e"}, o_e, e);
    check({tag, ": sat"}, o_sat, sat);
    check({tag, ": P"}, o_p, m_p);
    check({tag, ": I"}, o_i, m_i);
    check({tag, ": q"}, o_q, qcode(m_q));
    check({tag, ": s"}, dut_s, m_s);
    check_true({tag, ": P within 0..30"}, o_p <= 30);
  endtask

  // ---- one reference cycle: from just after a REFB rising edge to just after the next ----
  // REF rises (REFB falls) at 2 ns; DIVR gives ndiv pulses from 2.1 ns; the sense-amp word changes
  // with DIVR's first edge; REFB rises at 4 ns, and the outputs are read 50 ps later.
  task automatic cycle(input int ndiv, input logic [31:0] word);
    #1950 refb = 1'b0;
    #100;
    if (ndiv == 0) qw = word;
    for (int k = 0; k < ndiv; k++) begin
      divr = 1'b1;
      if (k == 0) qw = word;
      #100 divr = 1'b0;
      #100;
    end
    #(1900 - 200 * ndiv);
    yi_pre = dut_yi;                 // the filter output this edge registers
    refb = 1'b1;
    #50;
  endtask

  // A reference period with REF (and REFB) stopped: DIVR's edge comes as in cycle(1, word).
  task automatic dcycle(input logic [31:0] word);
    #2050 divr = 1'b1;
    qw = word;
    #100 divr = 1'b0;
    #1850;
  endtask

  // A register write: the port is set after one edge and taken at the next (one reference cycle, the
  // loop running as in lock).
  task automatic wr(input int a, input logic [31:0] d, input logic [31:0] word = LOCKQ);
    we = 1'b1;
    addr = 3'(a);
    wdata = d;
    cycle(1, word);
    we = 1'b0;
  endtask

  // A register read (combinational), checked against want in the bits of mask.
  task automatic check_rd(input string what, input int a, input logic [31:0] want,
                          input logic [31:0] mask = 32'hFFFF_FFFF);
    addr = 3'(a);
    #1;
    check(what, $signed(rdata & mask), $signed(want));
  endtask

  function automatic logic [31:0] preset_word(input int band, input int icode, input int pcode);
    return {14'd0, 5'(pcode), 7'(icode), 6'(band)};
  endfunction

  // Reset, the registers written (presets, gains of this test, CTRL = PRESET|GAIN_OVR), then the warm
  // start: CTRL = EN|PRESET|GAIN_OVR taken at edge k, the presets loaded at k + 1. Returns just after
  // k + 1 with the model set to the initial state: the next cycle() is the first filter update.
  task automatic do_reset(input int band, input int icode, input int pcode, input int s_codes_256);
    rstn = 1'b0;
    cycle(1, LOCKQ);
    cycle(1, LOCKQ);
    #1000 rstn = 1'b1;
    #1000;
    cycle(1, LOCKQ);                        // (the release is a full cycle behind)
    wr(2, preset_word(band, icode, pcode));
    wr(3, 32'(16'(s_codes_256)));
    wr(4, {16'(B_FX), 16'(A_FX)});
    wr(5, {9'd0, 7'(KB), 16'(K_FX)});
    wr(0, 32'd6);                           // PRESET|GAIN_OVR, EN = 0: the codes show the presets
    wr(0, 32'd7);                           // edge k
    cycle(1, LOCKQ);                        // edge k + 1: presets loaded
    a_fx = A_FX; b_fx = B_FX; k_fx = K_FX;
    m_band = band;
    m_i = icode;
    m_p = (pcode > 30) ? 30 : pcode;
    m_s = s_codes_256 * 256;
  endtask

  function automatic logic [31:0] thermo(input int k);
    if (k >= 32) return 32'hFFFF_FFFF;
    return (32'h1 << k) - 32'h1;
  endfunction

  bit seen_p14 = 0, seen_p15 = 0, seen_m14 = 0, seen_m15 = 0;   // the ramps' coverage

  task automatic note_yi(input int y);
    if (y == 14) seen_p14 = 1;
    if (y == 15) seen_p15 = 1;
    if (y == -14) seen_m14 = 1;
    if (y == -15) seen_m15 = 1;
  endtask

  // ---- the wrapper, on its own vectors ----
  logic [130:0] din;
  logic [36:0]  dout;
  logic w_refb = 1'b1, w_divr = 1'b0, w_rstn = 1'b1, w_go = 1'b0, w_bootclk = 1'b0, w_boot = 1'b1;
  logic [31:0] w_q = LOCKQ;
  assign din = {7'd25, 16'd26000, 16'd1000, 16'd5000, 4'd7, 16'(-3 * 256), 5'd20, 7'd50, 6'd37, w_q,
                w_boot, w_bootclk, w_go, w_rstn, w_divr, w_refb};
  adpll_cosim wrap (.din(din), .dout(dout));
  wire [5:0]        c_band = dout[5:0];
  wire [6:0]        c_i    = dout[12:6];
  wire [4:0]        c_p    = dout[17:13];
  wire [3:0]        c_nsel = dout[21:18];
  wire              c_cal  = dout[22];
  wire              c_lock = dout[23];
  wire              c_cfail = dout[24];
  wire signed [6:0] c_e    = dout[31:25];
  wire [1:0]        c_q    = dout[33:32];
  wire              c_sat  = dout[34];
  wire              c_rlost = dout[35];
  wire              c_oen  = dout[36];

  task automatic wcycle(input logic [31:0] word);
    #1950 w_refb = 1'b0;
    #100 w_divr = 1'b1; w_q = word;
    #100 w_divr = 1'b0;
    #1800 w_refb = 1'b1;
    #50;
  endtask

  initial begin
    // ---------------- reset: the outputs known at once ----------------
    // (RSTN falls at 1 ps: a simulator sees an asynchronous reset by its edge, and a level held from
    // time zero has none)
    rstn = 1'b1;
    #1 rstn = 1'b0;
    w_rstn = 1'b0;
    #10;
    check("reset, before any clock: BAND", o_band, 32);
    check("reset, before any clock: I", o_i, 64);
    check("reset, before any clock: P", o_p, 15);
    check("reset, before any clock: NSEL (N = 26)", o_nsel, 10);
    check("reset, before any clock: e", o_e, 0);
    check("reset, before any clock: q", o_q, 0);
    check("reset, before any clock: sat", o_sat, 0);
    check("reset, before any clock: CAL", o_cal, 0);
    check("reset, before any clock: LOCK", o_lock, 0);
    check("reset, before any clock: CAL_FAIL", o_cal_fail, 0);
    check("reset, before any clock: state", o_state, 0);
    check_true("reset, before any clock: no unknown output bit", known(outs));

    // ---------------- registers: reset values, writes, read-only words ----------------
    check_rd("CTRL reset value", 0, 0);
    check_rd("NSEL reset value", 1, 26);
    check_rd("PRESET reset value", 2, preset_word(32, 64, 15));
    check_rd("PRESET_S reset value", 3, 0);
    check_rd("GAIN_AB reset value (a = 1.35, b = 0.0169)", 4, {16'd1108, 16'd5530});
    check_rd("GAIN_K reset value (K_I/K_P = 7.04, KB_I = 27)", 5, {9'd0, 7'd27, 16'd28836});
    check_rd("STATUS at reset", 6, {8'd0, 5'd15, 7'd64, 6'd32, 3'd0, 3'd0});
    check_rd("STATUS bit 24 KB_KEPT low at reset", 6, 0, 32'h0100_0000);
    check_rd("CALRES at reset", 7, 0);
    #50 refb = 1'b1;
    #1000 rstn = 1'b1;
    cycle(1, LOCKQ);
    wr(2, 32'hFFFF_FFFF);
    check_rd("PRESET keeps 18 bits", 2, 32'h0003_FFFF);
    wr(3, 32'hFFFF_8001);
    check_rd("PRESET_S keeps 16 bits", 3, 32'h0000_8001);
    wr(5, 32'hFFFF_FFFF);
    check_rd("GAIN_K keeps 23 bits", 5, 32'h007F_FFFF);
    wr(4, 32'h1234_5678);
    check_rd("GAIN_AB", 4, 32'h1234_5678);
    wr(6, 32'hFFFF_FFFF);
    check_rd("STATUS is read-only", 6, 0, 32'h0000_0007);
    wr(7, 32'hFFFF_FFFF);
    check_rd("CALRES is read-only", 7, 0);
    check("nothing started: state IDLE", o_state, 0);

    // ---------------- NSEL: 16..26 accepted, others refused and flagged ----------------
    wr(1, 32'd19);
    check_rd("NSEL = 19 accepted", 1, 19);
    check("NSEL = 19: output N - 16", o_nsel, 3);
    check_rd("NSEL = 19: NSEL_ERR clear", 6, 0, 32'h4);
    for (int j = 0; j < 5; j++) begin
      int bad[5];
      string nm;
      bad = '{15, 27, 31, 0, 8};
      wr(1, 32'(bad[j]));
      $sformat(nm, "NSEL = %0d refused", bad[j]);
      check_rd(nm, 1, 19);
      check({nm, ": output unchanged"}, o_nsel, 3);
      check_rd({nm, ": NSEL_ERR raised"}, 6, 4, 32'h4);
    end
    wr(1, 32'd16);
    check_rd("NSEL = 16 accepted", 1, 16);
    check_rd("NSEL = 16: NSEL_ERR cleared", 6, 0, 32'h4);
    check("NSEL = 16: output 0", o_nsel, 0);
    wr(1, 32'd26);
    check_rd("NSEL = 26 accepted", 1, 26);
    check("NSEL = 26: output 10", o_nsel, 10);
    wr(1, 32'h0000_0034);                   // N = 20 in bits 4:0 with a stray bit 5: bits 4:0 count
    check_rd("NSEL reads bits 4:0 only", 1, 20);

    // ---------------- warm start: its timing (rtl/adpll_logic.sv) ----------------
    rstn = 1'b0;
    #10 rstn = 1'b1;
    wr(2, preset_word(37, 50, 20));
    wr(3, 32'(16'(5 * 256)));
    check("EN = 0, PRESET = 0: codes mid-scale: BAND", o_band, 32);
    check("EN = 0, PRESET = 0: codes mid-scale: I", o_i, 64);
    check("EN = 0, PRESET = 0: codes mid-scale: P", o_p, 15);
    wr(0, 32'd2);
    check("EN = 0, PRESET = 1: codes show the presets: BAND", o_band, 37);
    check("EN = 0, PRESET = 1: codes show the presets: I", o_i, 50);
    check("EN = 0, PRESET = 1: codes show the presets: P", o_p, 20);
    wr(0, 32'd3);                           // edge k
    check("edge k: still IDLE", o_state, 0);
    check("edge k: codes show the presets: BAND", o_band, 37);
    check("edge k: codes show the presets: I", o_i, 50);
    cycle(1, thermo(20));                   // edge k + 1
    check("edge k + 1: TRACK", o_state, 4);
    check("edge k + 1: BAND loaded", o_band, 37);
    check("edge k + 1: I loaded", o_i, 50);
    check("edge k + 1: P loaded", o_p, 20);
    check("edge k + 1: integrator loaded", dut_s, 5 * ONE);
    check("edge k + 1: no update yet (e)", o_e, 0);
    a_fx = 5530; b_fx = 1108; k_fx = 28836;   // register defaults
    m_i = 50; m_s = 5 * ONE;
    cycle(1, thermo(20)); model_update(4);  // edge k + 2: the first update, with this cycle's error
    check_filter("edge k + 2: first update, default gains", 4, 0);
    check("LOCK low at the first update", o_lock, 0);

    // ---------------- EN without PRESET: band search ----------------
    rstn = 1'b0;
    #10 rstn = 1'b1;
    wr(0, 32'd1);
    cycle(1, LOCKQ);
    check("EN alone: SEARCH", o_state, 1);
    check("EN alone: first trial band 32", o_band, 32);
    check("EN alone: I 64", o_i, 64);
    check("EN alone: P 15", o_p, 15);
    check("EN alone: CAL low", o_cal, 0);
    for (int n = 0; n < 20; n++) cycle(1, LOCKQ);
    wr(0, 32'd0);
    cycle(1, LOCKQ);
    check("EN cleared: IDLE", o_state, 0);
    check("EN cleared: codes mid-scale", {o_band, o_i, o_p}, {6'd32, 7'd64, 5'd15});

    // ---------------- warm start at the register defaults (mid-scale) ----------------
    do_reset(32, 64, 15, 0);
    check("mid-scale, after the presets load: BAND", o_band, 32);
    check("mid-scale, after the presets load: I", o_i, 64);
    check("mid-scale, after the presets load: P", o_p, 15);
    cycle(1, LOCKQ); model_update(0);
    check_filter("mid-scale, first update in lock", 0, 0);

    // ---------------- preset path ----------------
    do_reset(37, 50, 20, 5 * 256);
    check("preset, loop closed: BAND", o_band, 37);
    check("preset, loop closed: I", o_i, 50);
    check("preset, loop closed: P", o_p, 20);
    check("preset, loop closed: s", dut_s, 5 * ONE);
    cycle(1, LOCKQ); model_update(0);
    check_filter("preset, first update", 0, 0);
    check("preset, first update: P holds at s + 15", o_p, 20);
    check("preset, first update: BAND holds", o_band, 37);
    do_reset(20, 10, 31, -3 * 256);
    check("preset P = 31 is taken as 30", o_p, 30);
    cycle(1, thermo(18)); model_update(2);
    check_filter("preset with s = -3, e = +2", 2, 0);

    // ---------------- limiter and quantizer at exactly +-15 (R4) ----------------
    begin
      int yv[12];
      int sv[12];
      string nm;
      // s in P codes with 8 fraction bits; e = 0, so yi = round(s).
      sv = '{14 * 256, 15 * 256, 16 * 256, -14 * 256, -15 * 256, -16 * 256,
             14 * 256 + 127, 14 * 256 + 128, -14 * 256 - 128, -14 * 256 - 129,
             30 * 256, -30 * 256};
      yv = '{14, 15, 16, -14, -15, -16, 14, 15, -14, -15, 30, -30};
      for (int k = 0; k < 12; k++) begin
        do_reset(32, 64, 15, sv[k]);
        cycle(1, LOCKQ); model_update(0);
        $sformat(nm, "limiter, s = %0d/256 (yi %0d)", sv[k], yv[k]);
        `ifndef GATE
        check({nm, ": yi"}, yi_pre, yv[k]);
`endif
        check({nm, ": model yi"}, m_yi, yv[k]);
        check({nm, ": P"}, o_p, (yv[k] > 15) ? 30 : (yv[k] < -15) ? 0 : yv[k] + 15);
        check({nm, ": q"}, o_q, (yv[k] >= 15) ? 1 : (yv[k] <= -15) ? -1 : 0);
        check({nm, ": I"}, o_i, 64 + ((yv[k] >= 15) ? 1 : (yv[k] <= -15) ? -1 : 0));
        check({nm, ": give-back"}, dut_s,
              sv[k] * 256 - ((yv[k] >= 15) ? K_FX * 16 : (yv[k] <= -15) ? -K_FX * 16 : 0));
        check_filter(nm, 0, 0);
      end
    end

    // ---------------- no give-back where I is clamped ----------------
    do_reset(32, 127, 15, 16 * 256);
    cycle(1, LOCKQ); model_update(0);
    check("I = 127, yi = 16: q", o_q, 1);
    check("I = 127, yi = 16: I stays", o_i, 127);
    check("I = 127, yi = 16: no give-back", dut_s, 16 * ONE);
    check("I = 127, yi = 16: no hand-over before LOCK", o_band, 32);
    check_filter("I clamped high", 0, 0);
    do_reset(32, 0, 15, -16 * 256);
    cycle(1, LOCKQ); model_update(0);
    check("I = 0, yi = -16: q", o_q, -1);
    check("I = 0, yi = -16: I stays", o_i, 0);
    check("I = 0, yi = -16: no give-back", dut_s, -16 * ONE);
    check_filter("I clamped low", 0, 0);

    // ---------------- through both limits (the warm start keeps the linear loop before LOCK) -------------
    do_reset(32, 64, 15, 0);
    // At saturation the integral code slews b*16/KI_KP codes a cycle (the give-back pays for each
    // step): 63 codes in about 63 * KI_KP / (16 b) cycles, 970 with this test's gains; the bench allows
    // 3600, and twice that for the way down through 127 codes.
    for (int n = 0; n < 3600; n++) begin
      cycle(1, 32'hFFFF_FFFF); model_update(16);
      check_filter("saturated high", 16, 1);
      check_true("saturated high: P at its top", o_p == 30 || m_yi < 15);
    end
    check("after 3600 cycles at +16: I at its top", o_i, 127);
    check("after 3600 cycles at +16: still TRACK", o_state, 4);
    for (int n = 0; n < 7200; n++) begin
      cycle(1, 32'h0); model_update(-16);
      check_filter("saturated low", -16, 1);
      check_true("saturated low: P at its bottom", o_p == 0 || m_yi > -15);
    end
    check("after 7200 cycles at -16: I at its bottom", o_i, 0);
    // slow ramps, e = +-1: y walks through 14, 15, 16 and back with the give-back
    do_reset(32, 64, 15, 0);
    for (int n = 0; n < 1500; n++) begin
      cycle(1, thermo(17)); model_update(1);
      note_yi(m_yi);
      check_filter("ramp up", 1, 0);
    end
    for (int n = 0; n < 3000; n++) begin
      cycle(1, thermo(15)); model_update(-1);
      note_yi(m_yi);
      check_filter("ramp down", -1, 0);
    end
    check_true("ramp reached yi = 14, 15, -14, -15",
               seen_p14 && seen_p15 && seen_m14 && seen_m15);

    // ---------------- decoder ----------------
    do_reset(32, 64, 15, 0);
    for (int k = 0; k <= 32; k++) begin
      string nm;
      $sformat(nm, "decoder, clean thermometer %0d", k);
      cycle(1, thermo(k));
      model_update((k == 0) ? -16 : k - 16);
      check_filter(nm, (k == 0) ? -16 : k - 16, (k == 0 || k == 32));
    end
    // one bubble: a one missing inside the ones, or a stray one past the edge (not at tap 0)
    for (int k = 2; k <= 31; k++)
      for (int j = 1; j < 32; j++) begin
        logic [31:0] w;
        string nm;
        if (j == k - 1 || j == k) continue;       // a bit at the edge itself moves the edge
        w = thermo(k) ^ (32'h1 << j);
        $sformat(nm, "decoder, thermometer %0d with a bubble at %0d", k, j);
        cycle(1, w);
        model_update(ref_decode(w));
        check_true({nm, ": within one code"}, (o_e - (k - 16)) <= 1 && (o_e - (k - 16)) >= -1);
        check_filter(nm, ref_decode(w), ref_decode(w) == 16);
      end
    // first-tap rule: REF's falling edge in the line (zeros first, then ones) reads the direction of the
    // late flag two updates back: after the early end (all zeros) early, after the late end (all ones)
    // late, and a run of such words keeps its direction (the false equilibrium at REFB's edge: the
    // logic's design failure, ff, N = 26, start phase 0.5). A falling edge at tap 31 (one one) is the
    // early end. A fresh warm start: the bubbles above may have raised LOCK, and 8 saturated cycles with
    // LOCK high leave TRACK.
    do_reset(32, 64, 15, 0);
    for (int m = 1; m <= 31; m++) begin
      string nm;
      int want;
      want = (m == 31) ? -16 : 16;
      for (int k = 0; k < 2; k++) begin
        cycle(1, thermo(32)); model_update(16);
        check_filter("decoder, late end before a falling edge", 16, 1);
      end
      for (int k = 0; k < 3; k++) begin
        $sformat(nm, "decoder, falling edge at tap %0d after the late end, word %0d", m, k);
        cycle(1, ~thermo(m));
        model_update(want);
        check_filter(nm, want, 1);
      end
      for (int k = 0; k < 2; k++) begin
        cycle(1, thermo(0)); model_update(-16);
        check_filter("decoder, early end before a falling edge", -16, 1);
      end
      for (int k = 0; k < 3; k++) begin
        $sformat(nm, "decoder, falling edge at tap %0d after the early end, word %0d", m, k);
        cycle(1, ~thermo(m));
        model_update(-16);
        check_filter(nm, -16, 1);
      end
    end
    cycle(1, 32'hAAAA_AAAA); model_update(-16);
    check_filter("decoder, Q[0] = 0 with noise above, after early words", -16, 1);
    cycle(1, 32'h0000_0002); model_update(-16);
    check_filter("decoder, Q[0] = 0 with one one (a bubble at the early end)", -16, 1);

    // ---------------- edge-count extension ----------------
    do_reset(32, 64, 15, 0);
    // DIVR pulses per cycle and the expected saturation: +1 late, -1 early, 0 equal.
    begin
      int nd[14];
      int dirv[14];
      // (step 5 had 4 DIVR edges until the reference watchdog came, rtl/ref_wdog.sv: 4 DIVR edges in a
      // reference period are 3 consecutive DIVR edges that see REF's count still, which is REF lost to
      // the watchdog; 3 give the same differences and stay inside its bound)
      nd   = '{1, 0, 1, 2, 2, 3, 1, 0, 0, 0, 2, 3, 1, 1};
      dirv = '{0, 1, 1, 0, -1, -1, -1, 0, 1, 1, 0, -1, -1, -1};
      for (int n = 0; n < 14; n++) begin
        string nm;
        int ee;
        $sformat(nm, "count extension, step %0d (%0d DIVR edges)", n, nd[n]);
        cycle(nd[n], thermo(20));
        ee = (dirv[n] == 1) ? 16 : (dirv[n] == -1) ? -16 : 4;
        // step 7: equal counts but no DIVR edge in the cycle (the difference rose from -1): the word is
        // the last cycle's, and the reading keeps the direction of the last readings (early)
        if (n == 7) ee = -16;
        model_update(ee);
        check_filter(nm, ee, dirv[n] != 0 || n == 7);
      end
    end
    // DIVR moving later across REFB's edge while nearly half a period early (the false equilibrium of
    // the logic's design failure, ff, N = 26): the counts turn from DIVR's lead to equal in a cycle
    // without a DIVR edge, and the full ones word, taken before REFB's edge, must not read late.
    do_reset(32, 64, 15, 0);
    cycle(2, 32'hFFFF_FFFF); model_update(-16);
    check_filter("stale word: DIVR's count leads", -16, 1);
    cycle(1, 32'hFFFF_FFFF); model_update(-16);
    check_filter("stale word: DIVR's count still leads", -16, 1);
    cycle(0, 32'hFFFF_FFFF); model_update(-16);
    check_filter("stale word: counts equal, no DIVR edge, full ones word: early", -16, 1);
    cycle(1, ~thermo(4)); model_update(-16);
    check_filter("stale word: then REF's falling edge in the line: early", -16, 1);
    cycle(1, 32'h0); model_update(-16);
    check_filter("stale word: then the early end", -16, 1);
    // the warm start makes the counts equal
    do_reset(32, 64, 15, 0);
    cycle(1, thermo(14)); model_update(-2);
    check_filter("count extension, after the presets load: counts equal", -2, 0);
    cycle(0, thermo(14)); model_update(16);
    check_filter("count extension, DIVR missing", 16, 1);
    do_reset(32, 64, 15, 0);
    cycle(1, thermo(14)); model_update(-2);
    check_filter("count extension, reset from a difference", -2, 0);

    // ---------------- LOCK: 32 quiet cycles; loss after 8 saturated ----------------
    do_reset(32, 64, 15, 0);
    for (int n = 0; n < 31; n++) begin
      cycle(1, (n % 2) ? thermo(18) : thermo(14)); model_update((n % 2) ? 2 : -2);
    end
    check("LOCK low after 31 quiet cycles", o_lock, 0);
    cycle(1, thermo(17)); model_update(1);
    check("LOCK high after 32 quiet cycles", o_lock, 1);
    check_rd("LOCK in STATUS", 6, 1, 1);
    cycle(1, thermo(19)); model_update(3);
    check("|e| = 3 does not drop LOCK", o_lock, 1);
    for (int n = 0; n < 7; n++) begin
      cycle(1, 32'hFFFF_FFFF); model_update(16);
    end
    check_filter("7 saturated cycles", 16, 1);
    check("LOCK held through 7 saturated cycles", o_lock, 1);
    check("TRACK through 7 saturated cycles", o_state, 4);
    cycle(1, LOCKQ); model_update(0);
    begin
      logic [11:0] codes7;
      int s7;
      for (int n = 0; n < 7; n++) cycle(1, 32'hFFFF_FFFF);
      codes7 = {o_i, o_p};
      s7 = dut_s;
      cycle(1, 32'hFFFF_FFFF);
      check("LOCK falls after 8 saturated cycles", o_lock, 0);
      // design review R25: a loss of lock returns to acquisition on the band and codes it has (the
      // first landing went to band search, I 64, P 15, the integrator cleared: about 2 us without lock)
      check("loss of lock: to ACQ, not band search", o_state, 2);
      check("loss of lock: the band kept", o_band, 32);
      check("loss of lock: I and P held at that edge", {o_i, o_p}, codes7);
      check("loss of lock: integrator held", dut_s, s7);
      // acquisition entered from TRACK ends in TRACK, never in calibration (the warm start's gains stay)
      for (int n = 0; n < 60 && o_state != 4; n++) begin
        cycle(1, LOCKQ);
        check_true("reacquisition: no calibration", o_state != 3 && o_cal == 0);
      end
      check("reacquisition: back to TRACK", o_state, 4);
      for (int n = 0; n < 32; n++) cycle(1, LOCKQ);
      check("reacquisition: LOCK again", o_lock, 1);
    end

    // ---------------- slipped and extra reference edges in lock (design review R25) ----------------
    do_reset(32, 64, 15, 0);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    check("slip: LOCK before", o_lock, 1);
    // a missing REF pulse: no REF (nor REFB) edge for a period, DIVR's edge on an empty line; then the
    // next REF edge: DIVR's count leads by one, the word inside the line is read and lock holds
    dcycle(32'h0);
    cycle(1, thermo(17)); model_update(1);
    check_filter("slip, missing pulse: the word read", 1, 0);
    check("slip, missing pulse: LOCK held", o_lock, 1);
    cycle(1, thermo(15)); model_update(-1);
    check_filter("slip, missing pulse: the difference taken into the offset", -1, 0);
    // an extra REF pulse (a runt) in REF's low half: an extra REFB edge with no DIVR edge since the last:
    // REF's count leads by one, the last word (inside the line) is read again; then the counts agree
    cycle(1, thermo(18)); model_update(2);
    #950 refb = 1'b0;
    #100 yi_pre = dut_yi; refb = 1'b1;
    #50;
    model_update(2);
    check_filter("slip, runt: the extra edge reads the last word", 2, 0);
    check("slip, runt: LOCK held", o_lock, 1);
    cycle(1, thermo(16)); model_update(0);
    check_filter("slip, runt: then the counts agree", 0, 0);
    // a difference of one with the word at the line's end is no slip: saturated, toward DIVR's lead
    dcycle(32'h0);
    cycle(1, 32'hFFFF_FFFF); model_update(-16);
    check_filter("no slip at the line's end", -16, 1);
    cycle(1, thermo(16)); model_update(0);
    check_filter("no slip at the line's end: the next word inside the line slips", 0, 0);
    check("slip: LOCK held throughout", o_lock, 1);
    // not locked: a difference of one saturates as before
    do_reset(32, 64, 15, 0);
    cycle(1, thermo(16)); model_update(0);
    dcycle(32'h0);
    cycle(1, thermo(17)); model_update(-16);
    check_filter("no slip before LOCK", -16, 1);

    // ---------------- CLKOUT's enable: OUT_ON and OUT_EN (design review R27) ----------------
    do_reset(32, 64, 15, 0);
    check("OUT_EN low before LOCK", o_out_en, 0);
    check_rd("STATUS.OUT_EN low before LOCK", 6, 0, 32'h0400_0000);
    wr(0, 32'd15); model_update(0);                      // EN|PRESET|GAIN_OVR|OUT_ON
    check("OUT_ON: OUT_EN high before LOCK", o_out_en, 1);
    check_rd("OUT_ON reads back", 0, 32'd15);
    check_rd("STATUS.OUT_EN with OUT_ON", 6, 32'h0400_0000, 32'h0400_0000);
    wr(0, 32'd7); model_update(0);
    check("OUT_ON cleared: OUT_EN low", o_out_en, 0);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    check("OUT_EN follows LOCK", {o_lock, o_out_en}, 2'b11);

    // ---------------- the reference watchdog (design review R26) ----------------
    // In lock, REF (and with it REFB) stops; DIVR runs on, one edge a period. The watchdog sees REF's
    // count still on two DIVR edges (K = 2 in lock), judged two DIVR edges later through its synchroniser:
    // LOCK falls at the fourth DIVR edge after the first missing REF edge's period began, about 3 periods
    // after that edge.
    begin
      logic [17:0] codes0;
      logic [31:0] st;
      codes0 = {o_band, o_i, o_p};
      check_rd("watchdog: REF_LOST low before", 6, 0, 32'h0A00_0000);
      for (int n = 1; n <= 3; n++) begin
        dcycle(LOCKQ);
        check($sformatf("watchdog: LOCK still high %0d periods into the stop", n), o_lock, 1);
      end
      dcycle(LOCKQ);
      check("watchdog: LOCK low 4 periods into the stop", o_lock, 0);
      check("watchdog: REF_LOST at once", o_ref_lost, 1);
      check("watchdog: OUT_EN falls with LOCK", o_out_en, 0);
      check_rd("watchdog: STATUS LOCK 0, REF_LOST 1, OUT_EN 0, REF_LOST_NOW 1", 6, 32'h0A00_0000, 32'h0E00_0001);
      for (int n = 0; n < 200; n++) dcycle(LOCKQ);
      check("watchdog: codes held while REF is away", {o_band, o_i, o_p}, codes0);
      check("watchdog: LOCK low while REF is away", o_lock, 0);
      // REF back: the flag reaches REFB's domain through two flops; the third REFB edge goes to ACQ
      // with the codes held and the edge counts restarted; LOCK never rises in between
      cycle(1, LOCKQ);
      check("watchdog, return: LOCK low at the first edge", o_lock, 0);
      cycle(1, LOCKQ);
      check("watchdog, return: LOCK low at the second edge", o_lock, 0);
      cycle(1, LOCKQ);
      check("watchdog, return: ACQ at the third edge", o_state, 2);
      check("watchdog, return: LOCK low", o_lock, 0);
      begin
        bit srch, lk;
        srch = 0; lk = 0;
        for (int n = 0; n < 8; n++) begin
          cycle(1, LOCKQ);
          if (o_state == 1) srch = 1;
          if (o_lock) lk = 1;
        end
        check_true("watchdog, return: no band search", !srch);
        check_true("watchdog, return: LOCK low until reacquired", !lk);
      end
      check_rd("watchdog, return: REF_LOST_NOW low again, REF_LOST kept", 6, 32'h0200_0000, 32'h0A00_0000);
      check("watchdog, return: REF_LOST port kept", o_ref_lost, 1);
      for (int n = 0; n < 80 && !o_lock; n++) begin
        cycle(1, LOCKQ);
        check_true("watchdog, reacquisition: no band search, no calibration", o_state != 1 && o_state != 3);
      end
      check("watchdog: LOCK again after the return", o_lock, 1);
      // REF_LOST's clear: a write to STATUS with bit 25 set; other STATUS bits written are ignored
      wr(6, 32'hFDFF_FFFF);
      check_rd("REF_LOST: a STATUS write without bit 25 keeps it", 6, 32'h0200_0000, 32'h0200_0000);
      wr(6, 32'h0200_0000);
      check_rd("REF_LOST: cleared by a STATUS write with bit 25", 6, 32'h0000_0000, 32'h0A00_0000);
      check("REF_LOST: the port cleared", o_ref_lost, 0);
      check("REF_LOST: the clear leaves LOCK", o_lock, 1);
      // a stop in band search: band search starts again from its first trial when REF returns
      rstn = 1'b0;
      cycle(1, LOCKQ);
      #1000 rstn = 1'b1;
      cycle(1, LOCKQ);
      wr(0, 32'd1);                                  // EN: cold start, band search
      for (int n = 0; n < 40; n++) cycle(2, LOCKQ);  // DIVR at 2 f_ref: no false alarm (K = 3)
      check("watchdog: DIVR at 2 f_ref in band search is no loss", o_ref_lost, 0);
      check("watchdog: band search under way", o_state, 1);
      for (int n = 0; n < 6; n++) dcycle(LOCKQ);
      check("watchdog: REF lost in band search", o_ref_lost, 1);
      for (int n = 0; n < 3; n++) cycle(1, LOCKQ);
      check("watchdog: band search again after the return", {o_state, o_band}, {3'd1, 6'd32});
`ifndef GATE
      check("watchdog: band search's first trial loaded", dut.u_srch.timer, 1);
`endif
    end

    // ---------------- gains written while locked change only later increments ----------------
    do_reset(32, 64, 15, 3 * 256);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    check("gain write: LOCK before", o_lock, 1);
    cycle(1, thermo(17)); model_update(1);
    check_filter("gain write: an update before", 1, 0);
    begin
      int a2, b2, k2;
      a2 = 2 * A_FX; b2 = 3 * B_FX; k2 = K_FX + 4096;
      // the write is taken at this edge; this edge's update still uses the old gains
      wr(4, {16'(b2), 16'(a2)}, LOCKQ); model_update(0);
      check_filter("gain write: the edge that takes it (e = 0: no jump)", 0, 0);
      wr(5, {9'd0, 7'(KB), 16'(k2)}, LOCKQ);
      a_fx = a2; b_fx = b2; model_update(0);
      check_filter("gain write: next update at e = 0 (no jump)", 0, 0);
      k_fx = k2;
      check("gain write: s unchanged by the writes", dut_s, 3 * ONE + B_FX);
      cycle(1, thermo(18)); model_update(2);
      check_filter("gain write: a later increment with the new gains", 2, 0);
      check("gain write: LOCK held", o_lock, 1);
    end

    // ---------------- band hand-over in lock ----------------
    do_reset(40, 111, 15, 0);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    check("hand-over up: LOCK before", o_lock, 1);
    cycle(1, thermo(28)); model_update(12, -KB);      // y = 1.3 * 12 = 15.6: q = +1, I to 112
    check("hand-over up: q", o_q, 1);
    check("hand-over up: BAND + 1", o_band, 41);
    check("hand-over up: I = 112 - KB_I", o_i, 112 - KB);
    check("hand-over up: integrator gives back only q's step", dut_s, m_s);
    check_filter("hand-over up", 12, 0);
    check("hand-over up: LOCK held", o_lock, 1);
    cycle(1, LOCKQ); model_update(0);
    check("hand-over up: BAND stays", o_band, 41);
    do_reset(40, 17, 15, 0);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    cycle(1, thermo(4)); model_update(-12, KB);       // q = -1, I to 16
    check("hand-over down: BAND - 1", o_band, 39);
    check("hand-over down: I = 16 + KB_I", o_i, 16 + KB);
    check_filter("hand-over down", -12, 0);
    check("hand-over down: LOCK held", o_lock, 1);
    do_reset(63, 111, 15, 0);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    cycle(1, thermo(28)); model_update(12);
    check("no hand-over above band 63", o_band, 63);
    check_filter("band 63, I to 112", 12, 0);

    // ---------------- the hand-over's residual (design review R24) ----------------
    // Each from the integrator preset at 13 P codes (P 28 at e = 0), so that e = +2 takes y to 15.6: q = +1
    // and the hand-over up with the error near the line's middle. With the error held after it (the
    // band step exact, as KB_I) both corrections, at the 3rd and 11th update, read C = 0. The first
    // landing took I0 after the quantizer's step (I + gb - KB_I) while P0 was taken before the
    // integrator's give-back, which booked the give-back as residual: here r M = 4096 (-8) (P 24 against
    // P0 28 twice), C1 = -1 (I one code below the equations at the 3rd update).
    do_reset(40, 111, 15, 13 * 256);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    check("residual, exact step: LOCK before", o_lock, 1);
    cycle(1, thermo(18)); model_update(2, -KB);       // q = +1: the hand-over up, I to 112 - KB_I
    check("residual, exact step: BAND + 1", o_band, 41);
    check_filter("residual, exact step: the hand-over", 2, 0);
    for (int n = 1; n <= 12; n++) begin
      cycle(1, LOCKQ); model_update(0);
      check_filter($sformatf("residual, exact step: update %0d after the hand-over (C = 0)", n), 0, 0);
    end
    check("residual, exact step: LOCK held", o_lock, 1);
    // A phase step of -8 codes read from the 5th update on (the second window, samples 3 to 11): the
    // window is dropped, C2 = 0 (read as frequency, 10 a (-8) and P's fall below P0 gave C2 of several
    // codes).
    do_reset(40, 111, 15, 13 * 256);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    cycle(1, thermo(18)); model_update(2, -KB);
    for (int n = 1; n <= 12; n++) begin
      cycle(1, (n >= 5) ? thermo(8) : LOCKQ); model_update((n >= 5) ? -8 : 0);
      check_filter($sformatf("residual, phase step at the 5th update: update %0d (C = 0)", n), (n >= 5) ? -8 : 0, 0);
    end
    // A slope of 3 codes a cycle in the first window (e 2, 2, 5, 8: no jump): r M reads 91 P codes
    // (10 a 6 = 78, P 1, K_I/K_P 3 = 12), 10 I codes past the threshold, and the first correction is
    // capped at KB_I / 4 = 5 codes (I five above the equations at the 3rd update).
    do_reset(40, 111, 15, 13 * 256);
    for (int n = 0; n < 32; n++) begin
      cycle(1, LOCKQ); model_update(0);
    end
    cycle(1, thermo(18)); model_update(2, -KB);
    cycle(1, thermo(18)); model_update(2);
    cycle(1, thermo(21)); model_update(5);
    check_filter("residual, slope: update 2", 5, 0);
    cycle(1, thermo(24)); model_update(8);
    check("residual, slope: the first correction capped at KB_I / 4", o_i - m_i, KB / 4);
    m_i = o_i;                                          // the correction, without give-back
    check("residual, slope: LOCK held", o_lock, 1);

    // ---------------- NSEL and CAL in the warm start ----------------
    do_reset(32, 64, 15, 0);
    wr(1, 32'd19); model_update(0);
    check("NSEL through its register", o_nsel, 3);
    check("CAL low in the warm start", o_cal, 0);
    check("CAL_FAIL low in the warm start", o_cal_fail, 0);
    check_true("no unknown output bit at the end", known({10'd0, outs, rdata}));

    // ---------------- the co-simulation wrapper ----------------
    // boot: the wrapper writes NSEL, PRESET, PRESET_S, GAIN_AB, GAIN_K and CTRL = PRESET on bootclk
    #10 w_rstn = 1'b1;
    for (int n = 0; n < 8; n++) begin
      #500 w_bootclk = 1'b1;
      #500 w_bootclk = 1'b0;
    end
    check("wrapper, after boot: BAND shows the preset", c_band, 37);
    check("wrapper, after boot: I shows the preset", c_i, 50);
    check("wrapper, after boot: P shows the preset", c_p, 20);
    check("wrapper, after boot: NSEL", c_nsel, 7);
    check("wrapper, after boot: state IDLE", wrap.u_logic.state, 0);
`ifndef GATE
    check("wrapper, after boot: a", wrap.u_logic.u_regs.reg_a, 5000);
    check("wrapper, after boot: b", wrap.u_logic.u_regs.reg_b, 1000);
    check("wrapper, after boot: K_I/K_P", wrap.u_logic.u_regs.reg_kikp, 26000);
    check("wrapper, after boot: KB_I", wrap.u_logic.u_regs.reg_kb, 25);
    check("wrapper, after boot: CTRL = PRESET", {wrap.u_logic.gain_ovr, wrap.u_logic.preset, wrap.u_logic.en}, 2);
`endif
    w_boot = 1'b0;
    for (int n = 0; n < 3; n++) wcycle(LOCKQ);
    check("wrapper, boot over: still IDLE", wrap.u_logic.state, 0);
    // go rises mid-cycle: edge k is the next REFB rising edge
    #1000 w_go = 1'b1;
    #900 w_refb = 1'b0;
    #100 w_divr = 1'b1; w_q = LOCKQ;
    #100 w_divr = 1'b0;
    #1800 w_refb = 1'b1;                    // edge k
    #50;
`ifndef GATE
    check("wrapper, edge k: CTRL = EN|PRESET|GAIN_OVR",
          {wrap.u_logic.gain_ovr, wrap.u_logic.preset, wrap.u_logic.en}, 7);
`endif
    check("wrapper, edge k: IDLE", wrap.u_logic.state, 0);
    wcycle(thermo(20));                     // k + 1
    check("wrapper, edge k + 1: presets loaded, TRACK", wrap.u_logic.state, 4);
`ifndef GATE
    check("wrapper, edge k + 1: integrator", wrap.u_logic.u_dlf.s_q, -3 * ONE);
`endif
    check("wrapper, edge k + 1: no update yet", c_e, 0);
    wcycle(thermo(20));                     // k + 2: first update, e = +4
    check("wrapper, edge k + 2: first update reads e", c_e, 4);
    check("wrapper, edge k + 2: sat", c_sat, 0);
    // y = a e + s + b e = 5000/4096 * 4 - 3 + 1000/65536 * 4 = 1.94: P = 17
    check("wrapper, edge k + 2: P", c_p, 17);
    check("wrapper, edge k + 2: q", c_q, 0);
    check("wrapper, edge k + 2: I", c_i, 50);
    check("wrapper: LOCK low", c_lock, 0);
    check("wrapper: CAL low", c_cal, 0);
    check("wrapper: CAL_FAIL low", c_cfail, 0);
    check("wrapper: REF_LOST low", c_rlost, 0);
    check("wrapper: OUT_EN high (the wrapper's warm start sets OUT_ON)", c_oen, 1);
    w_go = 1'b0;
    wcycle(LOCKQ);
    check("wrapper: loop running", wrap.u_logic.state, 4);
    check_true("wrapper: no unknown output bit", known({37'd0, dout}));

    $display("%0d passed, %0d failed", n_pass, n_fail);
    // no $finish: the run ends when no event is left, so the summary stays the last line
  end
endmodule
