// Reset test of the shipped logic (rtl/adpll_logic.sv), in Icarus, whose X and Z values are what it reads.
// RSTN is applied with every other input unknown, then with every input random; the outputs are sampled a
// few times in each phase, and each output bit that is X or Z at a sample counts once. Then RSTN is
// released with the inputs random (clock REFB running, DIVR and the TDC word random), EN = 0; then EN = 1
// (the cold start: band search), EN = 1 with PRESET (the warm start: the filter on random words), and
// EN = 1 with PRESET and GAIN_OVR, each after a fresh reset applied mid-run with the inputs random.
// Prints "reset_unknowns = N" last and exits non-zero when N > 0. reg_rdata is a combinational read of
// reg_addr, so it is counted wherever reg_addr is known (every phase but the first, where every input is X).
// Random values come from fixed seeds.
`timescale 1ps/1ps
module tb_reset;
  logic        refb, divr, rstn, reg_we;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata, q_tdc, reg_rdata;
  logic [5:0]  band;
  logic [6:0]  icode;
  logic [4:0]  pcode;
  logic [3:0]  nsel;
  logic        cal, lock, cal_fail, sat_q;
  logic signed [6:0] e_q;
  logic signed [1:0] q_q;
  logic [2:0]  state;
  logic        ref_lost, out_en;

  adpll_logic dut (
    .refb(refb), .divr(divr), .rstn(rstn), .q_tdc(q_tdc),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .icode(icode), .pcode(pcode), .nsel(nsel), .cal(cal), .lock(lock), .cal_fail(cal_fail),
    .ref_lost(ref_lost), .out_en(out_en), .e_q(e_q), .q_q(q_q), .sat_q(sat_q), .state(state));

  int unknowns = 0, samples = 0;
  int seed = 20240611;

  // X or Z bits of the outputs now; with_rdata: reg_rdata too
  task automatic sample(input string phase, input bit with_rdata);
    logic [43:0] o;
    int n;
    o = {band, icode, pcode, nsel, cal, lock, cal_fail, ref_lost, out_en, e_q, q_q, sat_q, state};
    n = 0;
    for (int k = 0; k < 44; k++) if (o[k] !== 1'b0 && o[k] !== 1'b1) n++;
    if (with_rdata)
      for (int k = 0; k < 32; k++) if (reg_rdata[k] !== 1'b0 && reg_rdata[k] !== 1'b1) n++;
    if (n > 0) $display("reset test: %0d unknown output bits in phase '%s' at %0t ps", n, phase, $time);
    unknowns += n;
    samples++;
  endtask

  task automatic randomize_inputs();
    divr      = 1'($urandom(seed));
    seed      = seed + 1;
    q_tdc     = $urandom(seed);
    seed      = seed + 1;
    reg_addr  = 3'($urandom(seed));
    seed      = seed + 1;
  endtask

  // one reference cycle with random DIVR edges and a random word; outputs sampled after REFB's edge
  task automatic cycle(input string phase);
    #1000 refb = 1'b0;
    randomize_inputs();
    #500 divr = ~divr;
    #500 q_tdc = $urandom(seed);
    seed = seed + 1;
    #1000 divr = 1'($urandom(seed));
    seed = seed + 1;
    #1000 refb = 1'b1;
    #100 sample(phase, 1'b1);
  endtask

  task automatic write(input logic [2:0] a, input logic [31:0] d, input string phase);
    reg_we = 1'b1;
    reg_wdata = d;
    #1 reg_addr = a;
    #1000 refb = 1'b0;
    #1000 divr = ~divr;
    #1000 q_tdc = $urandom(seed);
    seed = seed + 1;
    #998 refb = 1'b1;
    #1 reg_we = 1'b0;
    reg_wdata = $urandom(seed);
    seed = seed + 1;
    #100 sample(phase, 1'b1);
  endtask

  // a reset applied mid-run with the inputs random, then released
  task automatic reset_random(input string phase);
    #300 rstn = 1'b0;
    randomize_inputs();
    #10 sample({phase, ", in reset"}, 1'b1);
    cycle({phase, ", in reset"});
    #200 rstn = 1'b1;
  endtask

  initial begin
    // ---- every input unknown, RSTN applied ----
    refb = 1'bx; divr = 1'bx; q_tdc = 'x; reg_we = 1'bx; reg_addr = 'x; reg_wdata = 'x; rstn = 1'bx;
    #10 rstn = 1'b0;
    #10 sample("reset, inputs X", 1'b0);
    for (int n = 0; n < 4; n++) begin          // the clock and the data toggling through X
      #500 refb = 1'b0; divr = 1'b1;
      #10 sample("reset, inputs X", 1'b0);
      #500 refb = 1'bx; divr = 1'bx;
      #10 sample("reset, inputs X", 1'b0);
      #500 refb = 1'b1; divr = 1'b0;
      #10 sample("reset, inputs X", 1'b0);
    end
    // ---- every input random, RSTN applied ----
    refb = 1'b1;
    reg_we = 1'b0;
    reg_wdata = $urandom(seed);
    for (int n = 0; n < 4; n++) cycle("reset, inputs random");
    reg_we = 1'($urandom(seed));               // writes are refused in reset: the port is random too
    cycle("reset, inputs random, reg_we random");
    reg_we = 1'b0;
    // ---- released, EN = 0 ----
    #200 rstn = 1'b1;
    for (int n = 0; n < 8; n++) cycle("released, EN = 0");
    // ---- EN = 1: the cold start ----
    write(3'd0, 32'd1, "EN = 1");
    for (int n = 0; n < 16; n++) cycle("EN = 1 (band search)");
    // ---- EN = 1 with PRESET: the warm start on random words ----
    reset_random("before the warm start");
    for (int n = 0; n < 2; n++) cycle("released again, EN = 0");
    write(3'd0, 32'd3, "EN | PRESET");
    for (int n = 0; n < 16; n++) cycle("EN | PRESET (filter on random words)");
    // ---- EN = 1 with PRESET and GAIN_OVR ----
    reset_random("before EN | PRESET | GAIN_OVR");
    write(3'd4, $urandom(seed), "gains random");
    write(3'd0, 32'd7, "EN | PRESET | GAIN_OVR");
    for (int n = 0; n < 16; n++) cycle("EN | PRESET | GAIN_OVR");
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0) $fatal(1, "reset test: unknown output bits after reset");
    $finish;
  end
endmodule
