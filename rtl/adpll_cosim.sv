// Co-simulation wrapper of the shipped logic for ngspice's d_cosim (Verilator, built by vlnggen): one
// input vector and one output vector, since vlnggen orders ports its own way (known traps of the tools and
// the kit, ngspice 45). A bench fixture, not shipped. d_cosim numbers a vector's bits from its most
// significant end: the first input node is din[130], the first output node dout[36].
//
//   din[0] refb, din[1] divr, din[2] rstn, din[3] go, din[4] bootclk, din[5] boot, din[37:6] q_tdc,
//   din[43:38] preset BAND, din[50:44] preset I, din[55:51] preset P, din[71:56] preset s (8 fraction
//   bits, signed), din[75:72] NSEL (N - 16), din[91:76] a, din[107:92] b, din[123:108] K_I/K_P,
//   din[130:124] KB_I
//   dout = {out_en, ref_lost, sat_q, q_q, e_q, cal_fail, lock, cal, nsel, pcode, icode, band}   (37 bits)
//
// While boot = 1 the logic's clock is bootclk, and the wrapper writes one register a clock edge after
// RSTN rises: NSEL, PRESET, PRESET_S, GAIN_AB, GAIN_K, then CTRL = PRESET|OUT_ON (EN = 0), so that the codes
// show the presets before the loop closes and CLKOUT runs through the clock gate from the boot on (the
// pre-runs, held in the preset, read the DCO with the output buffer's current on its rail, as in lock). With boot = 0 the clock is refb. go: the wrapper writes CTRL =
// EN|PRESET|GAIN_OVR|OUT_ON at the first clock edge after go rises (edge k of the warm start: the presets load at
// k + 1, the first filter update is at k + 2), once. OUT_ON: the loop decks start in lock and measure
// CLKOUT from their first cycles, while LOCK rises only after 32 quiet updates.
//
// With the plusarg +progress=N (d_cosim's sim_args: the whole loop of benches/loop.py --full) the wrapper
// prints a line every N reference cycles from the first update, cycle 0, at REFB's falling edge after the
// update: the simulator's time, the cycle, the error e the update used and the codes it set. Off otherwise.
module adpll_cosim (
  input  logic [130:0] din,
  output logic [36:0]  dout
);
  logic        clk, rstn, go, boot;
  logic [2:0]  step;           // boot writes done
  logic        go_done;
  logic        we;
  logic [2:0]  addr;
  logic [31:0] wdata;

  assign clk  = din[5] ? din[4] : din[0];
  assign rstn = din[2];
  assign go   = din[3];
  assign boot = din[5];

  always_comb begin
    we    = 1'b0;
    addr  = 3'd0;
    wdata = '0;
    if (boot && step != 3'd6) begin
      we = 1'b1;
      case (step)
        3'd0: begin addr = 3'd1; wdata = {27'd0, 5'(din[75:72]) + 5'd16}; end
        3'd1: begin addr = 3'd2; wdata = {14'd0, din[55:51], din[50:44], din[43:38]}; end
        3'd2: begin addr = 3'd3; wdata = {16'd0, din[71:56]}; end
        3'd3: begin addr = 3'd4; wdata = {din[107:92], din[91:76]}; end
        3'd4: begin addr = 3'd5; wdata = {9'd0, din[130:124], din[123:108]}; end
        default: begin addr = 3'd0; wdata = 32'd10; end            // CTRL = PRESET|OUT_ON
      endcase
    end else if (go && !go_done) begin
      we    = 1'b1;
      addr  = 3'd0;
      wdata = 32'd15;                                              // CTRL = EN|PRESET|GAIN_OVR|OUT_ON
    end
  end

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      step    <= '0;
      go_done <= 1'b0;
    end else begin
      if (boot && step != 3'd6) step <= step + 3'd1;
      else if (go)              go_done <= 1'b1;
    end

  logic [5:0]        band;
  logic [6:0]        icode;
  logic [4:0]        pcode;
  logic [3:0]        nsel;
  logic              cal, lock, cal_fail, sat, ref_lost, out_en;
  logic signed [6:0] e;
  logic signed [1:0] q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0]       rdata;
  logic [2:0]        state;
  /* verilator lint_on UNUSEDSIGNAL */

  adpll_logic u_logic (
    .refb(clk), .divr(din[1]), .rstn(rstn), .q_tdc(din[37:6]),
    .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
    .band(band), .icode(icode), .pcode(pcode), .nsel(nsel), .cal(cal), .lock(lock), .cal_fail(cal_fail),
    .ref_lost(ref_lost), .out_en(out_en), .e_q(e), .q_q(q), .sat_q(sat), .state(state));

  assign dout = {out_en, ref_lost, sat, q, e, cal_fail, lock, cal, nsel, pcode, icode, band};

  // The closed loop's progress (a bench display, no part of the logic): clk's rising edges after the go
  // write's are counted, so the second is the first update (cycle 0); flushed at once, since the
  // simulator's output goes to a file that benches/loop.py reads while the run goes.
  int unsigned prog_n;         // cycles between lines; 0: no display
  int unsigned prog_edges;
  initial
    if ($value$plusargs("progress=%d", prog_n)) $timeformat(-9, 3, " ns", 0);
    else                                         prog_n = 0;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn)                             prog_edges <= 0;
    else if (go_done && prog_edges != '1)  prog_edges <= prog_edges + 1;

  always @(negedge clk)
    if (prog_n != 0 && !boot && prog_edges >= 2 && (prog_edges - 2) % prog_n == 0) begin
      $display("cosim progress: %t cycle %0d e %0d band %0d i %0d p %0d", $realtime, prog_edges - 2, e,
               band, icode, pcode);
      $fflush;
    end
endmodule
