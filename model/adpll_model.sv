// The loop's real-number model: the block models joined around the shipped logic as the architecture draws
// the loop (section 1), with a reference source a case can steer.
//
//   REF_IN -> refbuf_m --REF--> tdc_m --Q[31:0]--> adpll_logic (rtl/, clock REFB) --BAND, I, P--> dco_m
//                    \--REFB------------------------------^            ^ DIVR      NSEL  |    CAL -> tdc_m
//   DIVR <-- retime_m <-- div_m (N = 16 + NSEL) <------------------------------------ DCO (also down the
//                                                                                     TDC's line in CAL)
//   DCO, OUT_EN (the logic's) --> clkgate_m --> clkout (CLKOUT: the output buffer's delay is not modelled)
//
// Every block parameter comes from the parameter file named by the plusarg +params=FILE (its keys and
// format: model/model_pkg.sv; benches/model_fit.py writes it at a corner); a file that can't be read, or
// lacks a key, stops the run with an error. The TDC's line offset places the lock point from the file's
// tdc_lock_offset_ps (REF minus DIVR at the middle of code 16):
//   offset = tdc_lock_offset_ps + 15.5 * tdc_step_ps
// so that t_DIVR - t_REF = -tdc_lock_offset_ps puts the line's position at 15.5 taps: code 16.
// The die temperature is the file's temp_c unless temp_ovr = 1, when the DCO sees temp_c.
// CLKOUT (clkout) is a net of this module, not a port: the logic bench (benches/logic_bench.sv) joins
// the model by .*, which in Verilator 5.046 needs a signal of the same name for every port; a bench reads
// it as u_model.clkout.
// A bench of its own around this model feeds every real input from a variable: Verilator 5.046 does not
// converge at time 0 with a literal on a real port (tests/cases/model_blocks_tb.sv met it).
`timescale 1ps / 1fs
module adpll_model (
  // the logic's reset and register port (synchronous on REFB)
  input  logic        rstn,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  // the reference source (ref_src_m)
  input  logic        ref_en,
  input  real         ref_phase_ps,
  input  real         ref_mod_amp_ps,
  input  real         ref_mod_f_mhz,
  input  real         ref_mod_t0_ps,
  input  real         ref_jit_rms_ps,
  input  int          ref_skip_n,     // reference faults (ref_src_m): pulses left out, runts added
  input  int          ref_runt_n,
  input  real         ref_runt_ps,
  // the die temperature
  input  logic        temp_ovr,
  input  real         temp_c,
  // observation
  output logic        ok,           // parameters loaded
  output logic        ref_in,
  output logic        ref_o,
  output logic        refb,
  output logic        dco,
  output logic        divr,
  output logic [31:0] q_tdc,
  output logic [5:0]  band,
  output logic [6:0]  icode,
  output logic [4:0]  pcode,
  output logic [3:0]  nsel,
  output logic        cal,
  output logic        lock,
  output logic        cal_fail,
  output logic        ref_lost,
  output logic        out_en,       // CLKOUT's enable (the logic's)
  output logic signed [6:0] e_q,
  output logic signed [1:0] q_q,
  output logic        sat_q,
  output logic [2:0]  state,
  output real         f_dco_ghz,    // the DCO's frequency now
  output real         kp_now_mhz,   // its proportional step at the codes now
  output int          n_assert,     // assertion reports of every block
  output int          n_tdc_sat     // TDC reads beyond either end of the line (tracking)
);
  model_pkg::params_t prm;
  real  f_band_ghz[64];              // the band table, from prm (an array port takes a plain array)
  real  tdc_offset_ps, temp_dco;
  logic div;
  int   na_refbuf, na_tdc, na_dco, na_div, na_retime, na_clkgate;
  logic clkout;                      // CLKOUT, the gate's output (see above: not a port)

  initial begin
    string path;
    int    missing;
    ok = 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no parameter file (+params=FILE)");
    missing = model_pkg::read_params(path, prm);
    if (missing != 0) $fatal(1, "model: parameter file %s unusable (%0d keys missing)", path, missing);
    tdc_offset_ps = prm.tdc_lock_offset_ps + 15.5 * prm.tdc_step_ps;
    f_band_ghz = prm.f_band_ghz;
    ok = 1'b1;
  end

  always_comb temp_dco = temp_ovr ? temp_c : prm.temp_c;

  ref_src_m u_src (
    .en(ref_en & ok), .phase_ps(ref_phase_ps), .mod_amp_ps(ref_mod_amp_ps), .mod_f_mhz(ref_mod_f_mhz),
    .mod_t0_ps(ref_mod_t0_ps), .jit_rms_ps(ref_jit_rms_ps), .skip_n(ref_skip_n), .runt_n(ref_runt_n),
    .runt_ps(ref_runt_ps), .ref_in(ref_in));

  refbuf_m u_refbuf (
    .ref_in(ref_in), .t_refbuf_ps(prm.t_refbuf_ps), .t_refb_ps(prm.t_refb_ps), .ref_o(ref_o), .refb(refb), .n_assert(na_refbuf));

  tdc_m u_tdc (
    .ref_i(ref_o), .divr(divr), .dco(dco), .cal(cal), .step_ps(prm.tdc_step_ps), .range_ps(prm.tdc_range_ps),
    .offset_ps(tdc_offset_ps), .q(q_tdc), .n_sat(n_tdc_sat), .n_assert(na_tdc));

  dco_m u_dco (
    .ok(ok), .band(band), .icode(icode), .pcode(pcode), .temp_c(temp_dco), .f_band_ghz(f_band_ghz),
    .kp_mhz_n16(prm.kp_mhz_n16), .ki_mhz_n16(prm.ki_mhz_n16), .kp_mhz_n26(prm.kp_mhz_n26),
    .ki_mhz_n26(prm.ki_mhz_n26), .band_n16(prm.band_n16), .band_n26(prm.band_n26), .duty_pct(prm.duty_pct),
    .tempco_ppm_c(prm.tempco_ppm_c), .temp0_c(prm.temp_c), .dco(dco), .f_ghz(f_dco_ghz),
    .kp_now_mhz(kp_now_mhz), .n_assert(na_dco));

  div_m u_div (.dco(dco), .nsel(nsel), .div(div), .n_assert(na_div));

  retime_m u_retime (.div(div), .t_divr_ps(prm.t_divr_ps), .f_ghz(f_dco_ghz), .divr(divr), .n_assert(na_retime));

  clkgate_m u_clkgate (.dco(dco), .en(out_en), .clkout(clkout), .n_assert(na_clkgate));

  adpll_logic u_logic (
    .refb(refb), .divr(divr), .rstn(rstn), .q_tdc(q_tdc),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .icode(icode), .pcode(pcode), .nsel(nsel), .cal(cal), .lock(lock), .cal_fail(cal_fail),
    .ref_lost(ref_lost), .out_en(out_en),
    .e_q(e_q), .q_q(q_q), .sat_q(sat_q), .state(state));

  always_comb n_assert = na_refbuf + na_tdc + na_dco + na_div + na_retime + na_clkgate;
endmodule
