// Register port of the logic: 32-bit words, written synchronously on REFB's rising edge (reg_we), read
// combinationally (reg_rdata shows the word at reg_addr). The port's contents: architecture section 5,
// Registers; this map and its reset values are this file's:
//   0 CTRL     (rw) [0]            bit0 EN, bit1 PRESET, bit2 GAIN_OVR, bit3 OUT_ON (CLKOUT enabled
//                                  whatever LOCK: bring-up and test; else CLKOUT follows LOCK)
//   1 NSEL     (rw) [26]           bits 4:0 N; a write of N outside 16..26 is refused (the register keeps
//                                  its value) and raises NSEL_ERR; a valid write clears NSEL_ERR
//   2 PRESET   (rw) [32, 64, 15]   bits 5:0 BAND, 12:6 I, 17:13 P
//   3 PRESET_S (rw) [0]            bits 15:0 signed integrator preset, P codes, 8 fraction bits
//   4 GAIN_AB  (rw) [5530, 1108]   bits 15:0 a (12 fraction bits), 31:16 b (16 fraction bits)
//   5 GAIN_K   (rw) [28836, 27]    bits 15:0 K_I/K_P (12 fraction bits), 22:16 KB_I (I codes)
//   6 STATUS   (r, w1c)            bit0 LOCK, bit1 CAL_FAIL, bit2 NSEL_ERR, 5:3 state, 11:6 BAND,
//                                  18:12 I, 23:19 P, 24 KB_KEPT (the last calibration's band step lay
//                                  outside its window: KB_I kept, the register's or the last value),
//                                  25 REF_LOST (the reference was lost: design review R26; sticky, set
//                                  by the watchdog, rtl/ref_wdog.sv, and held until a write to STATUS
//                                  with bit 25 set clears it; a clear while the watchdog still sees
//                                  the reference lost is overridden: set wins; reads 1 at once while
//                                  the reference is lost, REFB stopped),
//                                  26 OUT_EN (CLKOUT's enable to the clock gate: LOCK or OUT_ON),
//                                  27 REF_LOST_NOW (the watchdog's live flag, DIVR domain)
//                STATUS is written only for that clear: every other bit of a write is ignored.
//   7 CALRES   (ro)                bits 15:0 P_T (TDC steps, 8 fraction bits), 31:16 k_P (20 fraction bits)
// The gain defaults (set in commit 2cc5475) come from the tt operating codes of the loop bench's own DCO
// sweep, run sweep_tt of 20 Dec (kp 0.904 MHz, ki 6.37 MHz at band 47, I 67; schematic, before the supply
// network), and the tdc bench's D 7.52 ps at tt: a = 1.35, b = 0.0169, K_I/K_P = 7.04 (rtl/dlf.sv gives
// the arithmetic); KB_I = 27 is the band step of 2.7 % at 6.5 GHz (175 MHz) in integral steps of 6.37 MHz.
// The current circuits read otherwise (CI's run of commit d778211: README, operating codes); calibration
// sets the gains in use. Bits not in the map read 0 and are not stored.
module regs (
  input  logic               clk,        // REFB
  input  logic               rstn,       // asynchronous reset: every register to its default
  input  logic               we,
  input  logic [2:0]         addr,
  input  logic [31:0]        wdata,
  output logic [31:0]        rdata,
  // control
  output logic               en,
  output logic               preset,
  output logic               gain_ovr,
  output logic               out_on,     // CTRL.OUT_ON
  output logic [4:0]         nsel_n,     // N, 16..26
  output logic               nsel_err,
  output logic [5:0]         pre_band,
  output logic [6:0]         pre_i,
  output logic [4:0]         pre_p,
  output logic signed [15:0] pre_s,
  // the registers above as they will be after this edge (rtl/adpll_logic.sv registers values formed
  // from them: the gains in use, the codes shown)
  output logic               preset_n,
  output logic               gain_ovr_n,
  output logic [5:0]         pre_band_n,
  output logic [6:0]         pre_i_n,
  output logic [4:0]         pre_p_n,
  output logic [15:0]        reg_a_n,
  output logic [15:0]        reg_b_n,
  output logic [15:0]        reg_kikp_n,
  output logic [6:0]         reg_kb_n,
  // status
  input  logic               st_lock,
  input  logic               st_cal_fail,
  input  logic [2:0]         st_state,
  input  logic [5:0]         st_band,
  input  logic [6:0]         st_i,
  input  logic [4:0]         st_p,
  input  logic               st_kb_kept,
  input  logic               st_ref_lost_s,   // the watchdog's flag through two REFB flops: sets REF_LOST
  input  logic               st_ref_lost_now, // the watchdog's flag itself (DIVR domain)
  output logic               ref_lost,        // REF_LOST (STATUS bit 25)
  input  logic               st_out_en,
  input  logic [15:0]        st_pt,
  input  logic [15:0]        st_kp
);
  logic [15:0] reg_a, reg_b, reg_kikp;   // GAIN_AB, GAIN_K (read through the next values below)
  logic [6:0]  reg_kb;
  logic [4:0]  n_w;
  assign n_w = wdata[4:0];

  logic en_n, out_on_n, nsel_err_n;
  logic [4:0] nsel_n_n;
  logic signed [15:0] pre_s_n;
  always_comb begin
    {out_on_n, gain_ovr_n, preset_n, en_n} = {out_on, gain_ovr, preset, en};
    nsel_n_n   = nsel_n;
    nsel_err_n = nsel_err;
    {pre_p_n, pre_i_n, pre_band_n} = {pre_p, pre_i, pre_band};
    pre_s_n    = pre_s;
    {reg_b_n, reg_a_n} = {reg_b, reg_a};
    {reg_kb_n, reg_kikp_n} = {reg_kb, reg_kikp};
    if (we)
      case (addr)
        3'd0: {out_on_n, gain_ovr_n, preset_n, en_n} = wdata[3:0];
        3'd1: begin
          if (n_w >= 5'd16 && n_w <= 5'd26) begin
            nsel_n_n   = n_w;
            nsel_err_n = 1'b0;
          end else
            nsel_err_n = 1'b1;
        end
        3'd2: {pre_p_n, pre_i_n, pre_band_n} = wdata[17:0];
        3'd3: pre_s_n = wdata[15:0];
        3'd4: {reg_b_n, reg_a_n} = wdata;
        3'd5: {reg_kb_n, reg_kikp_n} = wdata[22:0];
        default: ;                        // STATUS (bit 25 cleared below) and CALRES: no register
      endcase
  end

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      en       <= 1'b0;
      preset   <= 1'b0;
      gain_ovr <= 1'b0;
      out_on   <= 1'b0;
      nsel_n   <= 5'd26;
      nsel_err <= 1'b0;
      pre_band <= 6'd32;
      pre_i    <= 7'd64;
      pre_p    <= 5'd15;
      pre_s    <= '0;
      reg_a    <= 16'd5530;
      reg_b    <= 16'd1108;
      reg_kikp <= 16'd28836;
      reg_kb   <= 7'd27;
    end else begin
      {out_on, gain_ovr, preset, en} <= {out_on_n, gain_ovr_n, preset_n, en_n};
      nsel_n   <= nsel_n_n;
      nsel_err <= nsel_err_n;
      {pre_p, pre_i, pre_band} <= {pre_p_n, pre_i_n, pre_band_n};
      pre_s    <= pre_s_n;
      {reg_b, reg_a} <= {reg_b_n, reg_a_n};
      {reg_kb, reg_kikp} <= {reg_kb_n, reg_kikp_n};
    end

  // REF_LOST: the sticky part, set by the synchronised flag, cleared by a write to STATUS with bit 25
  logic rl_sticky;
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) rl_sticky <= 1'b0;
    else       rl_sticky <= st_ref_lost_s || (rl_sticky && !(we && addr == 3'd6 && wdata[25]));
  assign ref_lost = rl_sticky || st_ref_lost_now;

  always_comb
    case (addr)
      3'd0:    rdata = {28'd0, out_on, gain_ovr, preset, en};
      3'd1:    rdata = {27'd0, nsel_n};
      3'd2:    rdata = {14'd0, pre_p, pre_i, pre_band};
      3'd3:    rdata = {16'd0, pre_s};
      3'd4:    rdata = {reg_b, reg_a};
      3'd5:    rdata = {9'd0, reg_kb, reg_kikp};
      3'd6:    rdata = {4'd0, st_ref_lost_now, st_out_en, ref_lost, st_kb_kept, st_p, st_i, st_band, st_state, nsel_err, st_cal_fail, st_lock};
      default: rdata = {st_kp, st_pt};
    endcase
endmodule
