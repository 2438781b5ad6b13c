// RTL test of the loop's logic, through the co-simulation wrapper (so the vector layout is tested
// too). Each check that fails prints one line; the last line is "N passed, M failed". A model of the
// filter in integers, written from the equations (not from the RTL), follows every update.
// Runs in Verilator (--binary --timing) and in Icarus (-g2012).
`timescale 1ps/1ps
module tb_logic;
  parameter real A     = 1.30;
  parameter real B     = 0.0163;
  parameter real KI_KP = 4.0;
  localparam real S_LIM = 32.0;             // the core's default integrator limit

  localparam int ONE  = 4096;               // 12 fraction bits
  localparam int A_FX = int'($rtoi(A * 4096.0 + 0.5));
  localparam int B_FX = int'($rtoi(B * 4096.0 + 0.5));
  localparam int K_FX = int'($rtoi(KI_KP * 4096.0 + 0.5));
  localparam int S_FX = int'($rtoi(S_LIM * 4096.0 + 0.5));
  localparam logic [31:0] LOCKQ = 32'h0000_FFFF;   // code 16: lock

  // ---- the wrapper's ports ----
  logic        refb = 1'b1, divr = 1'b0, rstn = 1'b0, preset = 1'b0;
  logic [31:0] qw = LOCKQ;
  logic [5:0]  band_pre = '0;
  logic [6:0]  i_pre = '0;
  logic [4:0]  p_pre = '0;
  logic [15:0] s_pre = '0;
  logic [3:0]  nsel = 4'd9;
  logic [73:0] din;
  logic [32:0] dout;

  assign din = {nsel, s_pre, p_pre, i_pre, band_pre, qw, preset, rstn, divr, refb};

  adpll_cosim #(.A(A), .B(B), .KI_KP(KI_KP)) dut (.din(din), .dout(dout));

  wire [5:0]        o_band = dout[5:0];
  wire [6:0]        o_i    = dout[12:6];
  wire [4:0]        o_p    = dout[17:13];
  wire [3:0]        o_nsel = dout[21:18];
  wire              o_cal  = dout[22];
  wire signed [6:0] o_e    = dout[29:23];
  wire [1:0]        o_q    = dout[31:30];
  wire              o_sat  = dout[32];

  int n_pass = 0, n_fail = 0;
  int yi_pre;

  // The integrator and the filter output, read inside the core. GATE: the same test on yosys's
  // synthesised core (write_verilog), where the filter output has no name and is not read.
`ifdef GATE
  wire signed [19:0] dut_s  = dut.u_core.\u_dlf.s_q ;
  wire signed [11:0] dut_yi = '0;
`else
  wire signed [19:0] dut_s  = dut.u_core.s_q;
  wire signed [11:0] dut_yi = dut.u_core.yi;
`endif

  task automatic check(input string what, input logic signed [31:0] got, input int want);
    if (got === want) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end
  endtask

  task automatic check_true(input string what, input bit cond);
    if (cond) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s", what);
    end
  endtask

  // ---- model of the filter, from the equations ----
  int m_s, m_i, m_p, m_q, m_yi;

  function automatic int sat_s(input int v);
    if (v > S_FX) return S_FX;
    if (v < -S_FX) return -S_FX;
    return v;
  endfunction

  // The decoder's rules: Q[0] = 0 reads -16; all ones reads +16; else ones - 16.
  function automatic int ref_decode(input logic [31:0] w);
    int n;
    n = 0;
    for (int k = 0; k < 32; k++) n += w[k];
    if (!w[0]) return -16;
    return n - 16;
  endfunction

  task automatic model_update(input int e);
    int s1, y, ylim, gb;
    s1   = sat_s(m_s + B_FX * e);
    y    = A_FX * e + s1;
    m_yi = (y + ONE / 2) >>> 12;            // floor(y + 1/2)
    m_q  = (m_yi >= 15) ? 1 : (m_yi <= -15) ? -1 : 0;
    ylim = (m_yi > 15) ? 15 : (m_yi < -15) ? -15 : m_yi;
    m_p  = ylim + 15;
    gb   = ((m_i + m_q) < 0 || (m_i + m_q) > 127) ? 0 : m_q;
    m_i  = m_i + gb;
    m_s  = sat_s(s1 - gb * K_FX);
  endtask

  function automatic int qcode(input int q);
    return (q == 1) ? 1 : (q == -1) ? 3 : 0;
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

  // Reset with or without preset, released mid-cycle; returns with the loop closed (run = 1, the
  // codes loaded) and the model set to the initial state.
  task automatic do_reset(input bit pre, input int band, input int icode, input int pcode,
                          input int s_codes_256);
    rstn = 1'b0;
    preset = pre;
    band_pre = 6'(band);
    i_pre = 7'(icode);
    p_pre = 5'(pcode);
    s_pre = 16'(s_codes_256);
    cycle(1, LOCKQ);
    cycle(1, LOCKQ);
    #1000 rstn = 1'b1;
    cycle(1, LOCKQ);                        // first synchroniser stage
    cycle(1, LOCKQ);                        // run rises; codes loaded on this edge
    m_i = pre ? icode : 64;
    m_p = pre ? ((pcode > 30) ? 30 : pcode) : 15;
    m_s = pre ? s_codes_256 * 16 : 0;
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

  initial begin
    // ---------------- reset without preset ----------------
    rstn = 1'b0; preset = 1'b0;
    #10;
    check("reset, before any clock: BAND", o_band, 32);
    check("reset, before any clock: I", o_i, 64);
    check("reset, before any clock: P", o_p, 15);
    check("reset, before any clock: NSEL", o_nsel, 9);
    check("reset, before any clock: e", o_e, 0);
    check("reset, before any clock: q", o_q, 0);
    check("reset, before any clock: sat", o_sat, 0);
    check("reset, before any clock: CAL", o_cal, 0);
    check_true("reset, before any clock: no unknown output bit", !$isunknown(dout));
    #50 refb = 1'b1;
    do_reset(0, 0, 0, 0, 0);
    check("no preset, after release: BAND", o_band, 32);
    check("no preset, after release: I", o_i, 64);
    check("no preset, after release: P", o_p, 15);
    check_true("no preset, after release: no unknown output bit", !$isunknown(dout));
    cycle(1, LOCKQ); model_update(0);
    check_filter("no preset, first update in lock", 0, 0);

    // ---------------- preset path ----------------
    rstn = 1'b0; preset = 1'b1;
    band_pre = 6'd37; i_pre = 7'd50; p_pre = 5'd20; s_pre = 16'(5 * 256);
    #10;
    check("preset, held in reset: BAND", o_band, 37);
    check("preset, held in reset: I", o_i, 50);
    check("preset, held in reset: P", o_p, 20);
    do_reset(1, 37, 50, 20, 5 * 256);
    check("preset, loop closed: BAND", o_band, 37);
    check("preset, loop closed: I", o_i, 50);
    check("preset, loop closed: P", o_p, 20);
    check("preset, loop closed: s", dut_s, 5 * ONE);
    cycle(1, LOCKQ); model_update(0);
    check_filter("preset, first update", 0, 0);
    check("preset, first update: P holds at s + 15", o_p, 20);
    check("preset, first update: BAND holds", o_band, 37);
    do_reset(1, 20, 10, 31, -3 * 256);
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
        do_reset(1, 32, 64, 15, sv[k]);
        cycle(1, LOCKQ); model_update(0);
        $sformat(nm, "limiter, s = %0d/256 (yi %0d)", sv[k], yv[k]);
        `ifndef GATE
        check({nm, ": yi"}, yi_pre, yv[k]);
`endif
        check({nm, ": model yi"}, m_yi, yv[k]);
        check({nm, ": P"}, o_p, (yv[k] > 15) ? 30 : (yv[k] < -15) ? 0 : yv[k] + 15);
        check({nm, ": q"}, o_q, (yv[k] >= 15) ? 1 : (yv[k] <= -15) ? 3 : 0);
        check({nm, ": I"}, o_i, 64 + ((yv[k] >= 15) ? 1 : (yv[k] <= -15) ? -1 : 0));
        check({nm, ": give-back"}, dut_s,
              sv[k] * 16 - ((yv[k] >= 15) ? K_FX : (yv[k] <= -15) ? -K_FX : 0));
        check_filter(nm, 0, 0);
      end
    end

    // ---------------- no give-back where I is clamped ----------------
    do_reset(1, 32, 127, 15, 16 * 256);
    cycle(1, LOCKQ); model_update(0);
    check("I = 127, yi = 16: q", o_q, 1);
    check("I = 127, yi = 16: I stays", o_i, 127);
    check("I = 127, yi = 16: no give-back", dut_s, 16 * ONE);
    check_filter("I clamped high", 0, 0);
    do_reset(1, 32, 0, 15, -16 * 256);
    cycle(1, LOCKQ); model_update(0);
    check("I = 0, yi = -16: q", o_q, 3);
    check("I = 0, yi = -16: I stays", o_i, 0);
    check("I = 0, yi = -16: no give-back", dut_s, -16 * ONE);
    check_filter("I clamped low", 0, 0);

    // ---------------- through both limits ----------------
    do_reset(1, 32, 64, 15, 0);
    // At saturation the integral code slews b*16/KI_KP codes a cycle (the give-back pays for each
    // step): 63 codes in about 63 * KI_KP / (16 b) cycles, 1700 with the gains of rtl/logic.mk; the
    // bench allows twice that, and twice again for the way down through 127 codes.
    for (int n = 0; n < 3600; n++) begin
      cycle(1, 32'hFFFF_FFFF); model_update(16);
      check_filter("saturated high", 16, 1);
      check_true("saturated high: P at its top", o_p == 30 || m_yi < 15);
    end
    check("after 3600 cycles at +16: I at its top", o_i, 127);
    for (int n = 0; n < 7200; n++) begin
      cycle(1, 32'h0); model_update(-16);
      check_filter("saturated low", -16, 1);
      check_true("saturated low: P at its bottom", o_p == 0 || m_yi > -15);
    end
    check("after 7200 cycles at -16: I at its bottom", o_i, 0);
    // slow ramps, e = +-1: y walks through 14, 15, 16 and back with the give-back
    do_reset(1, 32, 64, 15, 0);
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
    do_reset(1, 32, 64, 15, 0);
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
    // first-tap rule: REF's falling edge in the line (zeros first, then ones)
    for (int m = 1; m <= 31; m++) begin
      string nm;
      $sformat(nm, "decoder, falling edge at tap %0d", m);
      cycle(1, ~thermo(m));
      model_update(-16);
      check_filter(nm, -16, 1);
    end
    cycle(1, 32'hAAAA_AAAA); model_update(-16);
    check_filter("decoder, Q[0] = 0 with noise above", -16, 1);

    // ---------------- edge-count extension ----------------
    do_reset(1, 32, 64, 15, 0);
    // DIVR pulses per cycle and the expected saturation: +1 late, -1 early, 0 equal.
    begin
      int nd[14];
      int dirv[14];
      nd   = '{1, 0, 1, 2, 2, 4, 1, 0, 0, 0, 2, 3, 1, 1};
      dirv = '{0, 1, 1, 0, -1, -1, -1, 0, 1, 1, 0, -1, -1, -1};
      for (int n = 0; n < 14; n++) begin
        string nm;
        int ee;
        $sformat(nm, "count extension, step %0d (%0d DIVR edges)", n, nd[n]);
        cycle(nd[n], thermo(20));
        ee = (dirv[n] == 1) ? 16 : (dirv[n] == -1) ? -16 : 4;
        model_update(ee);
        check_filter(nm, ee, dirv[n] != 0);
      end
    end
    // reset makes the counts equal
    rstn = 1'b0;
    do_reset(1, 32, 64, 15, 0);
    cycle(1, thermo(14)); model_update(-2);
    check_filter("count extension, after reset: counts equal", -2, 0);
    cycle(0, thermo(14)); model_update(16);
    check_filter("count extension, DIVR missing", 16, 1);
    do_reset(1, 32, 64, 15, 0);
    cycle(1, thermo(14)); model_update(-2);
    check_filter("count extension, reset from a difference", -2, 0);

    // ---------------- NSEL and CAL ----------------
    nsel = 4'd3;
    cycle(1, LOCKQ); model_update(0);
    check("NSEL through its register", o_nsel, 3);
    check("CAL", o_cal, 0);
    check_true("no unknown output bit at the end", !$isunknown(dout));

    $display("%0d passed, %0d failed", n_pass, n_fail);
    // no $finish: the run ends when no event is left, so the summary stays the last line
  end
endmodule
