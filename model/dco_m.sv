// DCO: a ring oscillator of three banks, as an exact phase integrator that makes edges at real times.
//
//   f = f_band[BAND] * (1 + ki_rel * (I - 64) + kp_rel * (P - 15)) * (1 + tempco_ppm_c * 1e-6 * (temp_c - temp0_c))
//
// f_band is the fitted table (I = 64, P = 15). The relative steps come from the steps fitted at the
// operating codes of N = 16 (4.0 GHz) and N = 26 (6.5 GHz), each divided by its band's table frequency,
//   kp_rel(n) = kp_mhz_n / (1000 f_band[band_n]),   ki_rel(n) = ki_mhz_n / (1000 f_band[band_n]),
// and interpolated linearly in the band's frequency f_band[BAND] between those two bands, held beyond
// them; so at each operating point df/dP and df/dI are the fitted steps.
// The phase ph (cycles) grows at f; the output rises where ph is a whole number and falls duty_pct of a
// period later. A change of code or temperature takes effect at once: the phase made so far is kept and
// the edge not yet made is retimed at the new frequency.
//
// Assertions: codes in range (P at most 30), the frequency within the fitted table's span (its lowest
// band at the lowest I and P to its highest band at the highest, with the temperature's share), the duty
// within 20 to 80 %, a table with every band positive.
`timescale 1ps / 1fs
module dco_m (
  input  logic       ok,             // parameters loaded: the oscillator starts
  input  logic [5:0] band,
  input  logic [6:0] icode,
  input  logic [4:0] pcode,
  input  real        temp_c,
  input  real        f_band_ghz[64],
  input  real        kp_mhz_n16,
  input  real        ki_mhz_n16,
  input  real        kp_mhz_n26,
  input  real        ki_mhz_n26,
  input  int         band_n16,
  input  int         band_n26,
  input  real        duty_pct,
  input  real        tempco_ppm_c,
  input  real        temp0_c,
  output logic       dco,
  output real        f_ghz,          // frequency now
  output real        kp_now_mhz,     // df/dP at the codes now
  output int         n_assert
);
  real ph, t_upd, target;
  real f_lo, f_hi;                   // span of the table, for the range assertion

  function automatic void report(string what);
    n_assert++;
    if (n_assert <= 5) $display("model: dco: %s", what);
  endfunction

  function automatic real at_band(int b, real x16, real x26);
    real f16, f26, w;
    f16 = f_band_ghz[band_n16];
    f26 = f_band_ghz[band_n26];
    if (f26 == f16) return x26;
    w = (f_band_ghz[b] - f16) / (f26 - f16);
    if (w < 0.0) w = 0.0;
    if (w > 1.0) w = 1.0;
    return x16 + w * (x26 - x16);
  endfunction

  function automatic real kp_rel(int b);
    return at_band(b, kp_mhz_n16 / (1000.0 * f_band_ghz[band_n16]), kp_mhz_n26 / (1000.0 * f_band_ghz[band_n26]));
  endfunction

  function automatic real ki_rel(int b);
    return at_band(b, ki_mhz_n16 / (1000.0 * f_band_ghz[band_n16]), ki_mhz_n26 / (1000.0 * f_band_ghz[band_n26]));
  endfunction

  function automatic real temp_factor();
    return 1.0 + tempco_ppm_c * 1e-6 * (temp_c - temp0_c);
  endfunction

  function automatic real freq(int b, int i, int p);
    return f_band_ghz[b] * (1.0 + ki_rel(b) * real'(i - 64) + kp_rel(b) * real'(p - 15)) * temp_factor();
  endfunction

  // a change of a code or of the temperature wakes the wait for the next edge
  event retime;
  always @(band or icode or pcode or temp_c) -> retime;

  initial begin
    dco = 1'b0;
    n_assert = 0;
    f_ghz = 0.0;
    kp_now_mhz = 0.0;
    wait (ok);
    f_lo = 1.0e30;
    f_hi = 0.0;
    for (int b = 0; b < 64; b++) begin
      if (!(f_band_ghz[b] > 0.0)) report($sformatf("band %0d's table frequency %g GHz", b, f_band_ghz[b]));
      if (freq(b, 0, 0) / temp_factor() < f_lo) f_lo = freq(b, 0, 0) / temp_factor();
      if (freq(b, 127, 30) / temp_factor() > f_hi) f_hi = freq(b, 127, 30) / temp_factor();
    end
    assert (band_n16 >= 0 && band_n16 < 64 && band_n26 >= 0 && band_n26 < 64)
      else report($sformatf("operating bands %0d and %0d", band_n16, band_n26));
    assert (duty_pct > 20.0 && duty_pct < 80.0) else report($sformatf("duty %.1f %%", duty_pct));
    ph = 0.0;
    t_upd = $realtime;
    target = duty_pct / 100.0;       // the output rises at t = 0 (ph = 0): next, its falling edge
    dco = 1'b1;
    forever begin
      f_ghz = freq(band, icode, pcode);
      kp_now_mhz = 1000.0 * f_band_ghz[band] * kp_rel(band) * temp_factor();
      assert (pcode <= 5'd30) else report($sformatf("P = %0d at %.3f ns", pcode, $realtime / 1000.0));
      assert (f_ghz >= 0.999 * f_lo * temp_factor() && f_ghz <= 1.001 * f_hi * temp_factor())
        else report($sformatf("%.4f GHz outside the table's %.4f .. %.4f GHz (BAND %0d I %0d P %0d)",
                              f_ghz, f_lo, f_hi, band, icode, pcode));
      if (f_ghz < 0.01) f_ghz = 0.01;            // keeps a broken table running (reported above)
      // wait for the next edge's phase, or a change of the codes or the temperature
      fork
        #((target - ph) / f_ghz * 1000.0);
        @(retime);
      join_any
      disable fork;
      ph = ph + ($realtime - t_upd) * f_ghz / 1000.0;
      t_upd = $realtime;
      if (ph >= target - 1e-5) begin             // the edge (delays are rounded to 1 fs)
        dco = ~dco;
        target = dco ? (target + duty_pct / 100.0) : (target + 1.0 - duty_pct / 100.0);
      end
    end
  end
endmodule
