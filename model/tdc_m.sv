// TDC: a line of 32 equal taps that carries a waveform, read by 32 flops.
//
// Tracking (CAL = 0): REF runs down the line and DIVR's rising edge clocks the flops; tap k shows REF as it
// was k steps ago, shifted by the line's offset, so with REF's last rising edge at t_REF
//   Q[k] = REF(t_DIVR + offset_ps - k * step_ps),  i.e.  Q[k] = 1 when t_DIVR - t_REF + offset_ps > k * step_ps
// (while REF is still high). The code (ones in Q) is 16 in the middle of the line: offset_ps places the
// lock point, t_REF - t_DIVR = tdc_lock_offset_ps at the middle of code 16. The line saturates at both ends
// by itself: all zeros with REF's edge not yet in the line, all ones with it past the last tap, and REF's
// falling edge in the line (DIVR nearly half a period early) reads as first taps 0, later taps 1, as the
// transistor line does (second review, case 3).
// Calibration (CAL = 1): the DCO runs down the line and REF's rising edge clocks the flops:
//   Q[k] = DCO(t_REF - k * step_ps)
// so Q holds a stretch of the DCO's waveform, with its duty, one step a tap.
//
// Assertions: the step is positive and the line's span (32 steps) matches the fitted range within 15 %;
// each read lies within the waveform history kept (the history covers the whole line); reads beyond
// either end of the line are counted (n_sat), saturated on purpose by the waveform, never wrapped.
`timescale 1ps / 1fs
module tdc_m (
  input  logic        ref_i,        // REF from the reference buffer
  input  logic        divr,         // retimed divider output (flop clock while tracking)
  input  logic        dco,          // DCO output at the CAL tap
  input  logic        cal,          // 1: calibration mode
  input  real         step_ps,      // tap step
  input  real         range_ps,     // fitted resolved span (checked against 32 steps)
  input  real         offset_ps,    // line offset: tap k shows REF as it was k * step_ps - offset_ps ago
  output logic [31:0] q,
  output int          n_sat,        // reads (tracking) with REF's rising edge beyond either end of the line
  output int          n_assert
);
  localparam int HREF = 8;          // REF edges kept (the line spans far less than a REF half period)
  localparam int HDCO = 64;         // DCO edges kept (the line spans a few DCO periods)

  // waveform histories, ring buffers: entry j back from the newest at index (head - j) mod H
  real  ref_t[HREF];
  logic ref_v[HREF];
  int   ref_n, ref_h;
  real  dco_t[HDCO];
  logic dco_v[HDCO];
  int   dco_n, dco_h;

  initial begin
    q = '0;
    n_sat = 0;
    n_assert = 0;
    ref_n = 0;
    ref_h = 0;
    dco_n = 0;
    dco_h = 0;
  end

  always @(ref_i) begin
    ref_h = (ref_h + 1) % HREF;
    ref_t[ref_h] = $realtime;
    ref_v[ref_h] = ref_i;
    if (ref_n < HREF) ref_n++;
  end
  always @(dco) begin
    dco_h = (dco_h + 1) % HDCO;
    dco_t[dco_h] = $realtime;
    dco_v[dco_h] = dco;
    if (dco_n < HDCO) dco_n++;
  end

  // the level of REF (of the DCO) at time t: the newest edge not after t
  function automatic logic ref_at(real t);
    int j;
    for (int m = 0; m < ref_n; m++) begin
      j = (ref_h - m + HREF) % HREF;
      if (ref_t[j] <= t) return ref_v[j];
    end
    if (ref_n == HREF) report($sformatf("REF history does not reach %.3f ns", t / 1000.0));
    return (ref_n > 0) ? ~ref_v[(ref_h - ref_n + 1 + HREF) % HREF] : 1'b0;   // before the first edge
  endfunction

  function automatic logic dco_at(real t);
    int j;
    for (int m = 0; m < dco_n; m++) begin
      j = (dco_h - m + HDCO) % HDCO;
      if (dco_t[j] <= t) return dco_v[j];
    end
    if (dco_n == HDCO) report($sformatf("DCO history does not reach %.3f ns", t / 1000.0));
    return (dco_n > 0) ? ~dco_v[(dco_h - dco_n + 1 + HDCO) % HDCO] : 1'b0;
  endfunction

  function automatic void report(string what);
    n_assert++;
    if (n_assert <= 5) $display("model: tdc: %s", what);
  endfunction

  // ---- tracking: flops on DIVR's rising edge
  // The taps k < offset_ps / step_ps show REF as it will be up to offset_ps after DIVR's edge (the model's
  // REF is later than the line's first taps see it), so the flops are read offset_ps after the edge, when
  // that part of REF's waveform is known: read at the edge, a REF edge due within offset_ps of it read as
  // all zeros (e of -16 where the line held about -14). Q settles offset_ps after DIVR (15 to 22 ps at the
  // corners), far inside the half period before REFB's edge.
  always @(posedge divr) if (!cal) begin
    real t_ref_rise, x, t_clk;
    t_clk = $realtime;
    if (offset_ps > 0.0) #(offset_ps);
    assert (step_ps > 0.0 && range_ps > 0.0 && 32.0 * step_ps > 0.85 * range_ps && 32.0 * step_ps < 1.15 * (range_ps + step_ps))
      else report($sformatf("step %.3f ps against range %.1f ps", step_ps, range_ps));
    for (int k = 0; k < 32; k++) q[k] = ref_at(t_clk + offset_ps - real'(k) * step_ps);
    // REF's last rising edge against the line's ends
    t_ref_rise = -1.0e30;
    for (int m = 0; m < ref_n; m++) begin
      int j;
      j = (ref_h - m + HREF) % HREF;
      if (ref_v[j] && ref_t[j] <= t_clk + offset_ps) begin
        t_ref_rise = ref_t[j];
        break;
      end
    end
    x = (t_clk + offset_ps - t_ref_rise) / step_ps;         // taps passed
    if (x <= 0.0 || x > 32.0) n_sat++;
  end

  // ---- calibration: flops on REF's rising edge, the DCO down the line
  always @(posedge ref_i) if (cal) begin
    for (int k = 0; k < 32; k++) q[k] = dco_at($realtime - real'(k) * step_ps);
  end
endmodule
