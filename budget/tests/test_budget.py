"""The jitter budget's equations on known spectra and a known loop (make test-budget; no simulator).

Each test feeds an input whose figure is known in closed form and holds the result to a tolerance well
inside a factor of 2 (most to 0.1 %): a spectrum doubled, a single- for a double-sided density, a step
doubled or a wrong loop gain would each fail. Where the input's factor of 2 moves the figure by only
sqrt(2) or 3 dB, the test says so and checks that the doubled input misses.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent / "benches"))
import spectra  # noqa: E402

F0 = 6.5e9
F_REF = 250e6


def close(a, b, rel):
    return abs(a / b - 1) <= rel


class Integration(unittest.TestCase):
    """sigma_phi^2 = integral of S_phi df, sigma_t = sigma_phi / (2 pi f0)."""

    def test_white(self):
        # S_phi = S0 from 10 kHz to 100 MHz: sigma_phi^2 = S0 (f2 - f1)
        f = spectra.offset_grid()
        s0 = 1e-14
        want = np.sqrt(s0 * (spectra.F_HI - spectra.F_LO)) / (2 * np.pi * F0)
        got = spectra.rms_jitter(f, np.full_like(f, s0), F0)
        self.assertTrue(close(got, want, 1e-3), (got, want))
        # the density doubled moves the jitter by sqrt(2): far outside the tolerance
        self.assertFalse(close(spectra.rms_jitter(f, np.full_like(f, 2 * s0), F0), want, 0.1))

    def test_one_over_f2(self):
        # S_phi = A / f^2: sigma_phi^2 = A (1 / f1 - 1 / f2)
        f = spectra.offset_grid()
        a = 3e-2
        want = a * (1 / spectra.F_LO - 1 / spectra.F_HI)
        self.assertTrue(close(spectra.phase_variance(f, a / f ** 2), want, 1e-4))

    def test_one_over_f3(self):
        # S_phi = A / f^3: sigma_phi^2 = (A / 2) (1 / f1^2 - 1 / f2^2)
        f = spectra.offset_grid()
        a = 5e3
        want = a / 2 * (1 / spectra.F_LO ** 2 - 1 / spectra.F_HI ** 2)
        self.assertTrue(close(spectra.phase_variance(f, a / f ** 3), want, 1e-4))

    def test_l_single_sideband(self):
        # L = S_phi / 2: S_phi = 2e-10 rad^2/Hz is -100 dBc/Hz (a double-sided reading would give -97)
        self.assertAlmostEqual(float(spectra.l_dbc(2e-10)), -100.0, places=6)


class Loop(unittest.TestCase):
    """The sampled loop: a first-order case in closed form, and the design point of architecture
    section 3."""

    def test_first_order_bandwidth(self):
        # b = 0 and no latency: L = G / (z - 1), H = G / (z - p), p = 1 - G; |H|^2 = 1/2 where
        # cos(w) = (1 + p^2 - 2 G^2) / (2 p)
        for g in (0.05, 0.1, 0.2):
            p = 1 - g
            w = np.arccos((1 + p ** 2 - 2 * g ** 2) / (2 * p))
            want = w / (2 * np.pi) * F_REF
            f = spectra.offset_grid(1e5, 1e8, 4000)
            bw, pk = spectra.bandwidth(f, spectra.closed_loop(f, g, 0.0, 0.0, F_REF))
            self.assertTrue(close(bw, want, 2e-3), (g, bw, want))
            self.assertEqual(pk, 0.0)

    def test_gain_doubled_shows(self):
        f = spectra.offset_grid(1e5, 1e8, 4000)
        bw1, _ = spectra.bandwidth(f, spectra.closed_loop(f, 0.1, 0.0, 0.0, F_REF))
        bw2, _ = spectra.bandwidth(f, spectra.closed_loop(f, 0.2, 0.0, 0.0, F_REF))
        self.assertGreater(bw2 / bw1, 1.9)

    def test_design_point(self):
        # architecture section 3: G = 0.10, b = a G / 8, the half-period latency: 5.0 MHz, 0.75 dB
        f = spectra.offset_grid(1e5, 1e8, 4000)
        bw, pk = spectra.bandwidth(f, spectra.closed_loop(f, 0.10, 0.5, 0.10 / 8, F_REF))
        self.assertTrue(close(bw, 5.0e6, 0.03), bw)
        self.assertTrue(abs(pk - 0.75) < 0.05, pk)

    def test_white_time_noise_through_first_order_loop(self):
        # a white time error of variance s2 a sample through H = G / (z - p) has output variance
        # s2 G / (2 - G) (sum of h_k^2); tdc_quantization's density over 0 .. f_ref / 2 must give it
        g, step = 0.1, 7.45e-12
        f = np.linspace(1.0, F_REF / 2, 400001)
        h2 = np.abs(spectra.closed_loop(f, g, 0.0, 0.0, F_REF)) ** 2
        s_phi = spectra.tdc_quantization(f, step, F_REF, F0) * h2
        var_t = np.trapezoid(s_phi, f) / (2 * np.pi * F0) ** 2
        want = step ** 2 / 12 * g / (2 - g)
        self.assertTrue(close(var_t, want, 2e-3), (var_t, want))
        # and without the loop the whole band holds D^2 / 12
        var0 = np.trapezoid(spectra.tdc_quantization(f, step, F_REF, F0), f) / (2 * np.pi * F0) ** 2
        self.assertTrue(close(var0, step ** 2 / 12, 1e-4))

    def test_edge_jitter_density(self):
        # a white time error of sigma a reference cycle holds sigma^2 over 0 .. f_ref / 2
        f = np.linspace(1.0, F_REF / 2, 20001)
        s = spectra.edge_jitter(f, 0.3e-12, F_REF, F0)
        self.assertTrue(close(np.trapezoid(s, f) / (2 * np.pi * F0) ** 2, 0.09e-24, 1e-4))


    def test_edge_flicker(self):
        # a flicker time error k_t / f holds k_t ln(f2 / f1) between f1 and f2
        f = spectra.offset_grid()
        s = spectra.edge_jitter(f, 0.0, F_REF, F0, k_t=1e-30)
        want = 1e-30 * np.log(spectra.F_HI / spectra.F_LO)
        self.assertTrue(close(spectra.phase_variance(f, s) / (2 * np.pi * F0) ** 2, want, 1e-4))


class Quantization(unittest.TestCase):

    def test_pbank_held_white_variance(self):
        # the code error (variance 1/12) held a reference period: the frequency error's variance is
        # kp^2 / 12, which its density S_phi f^2 must hold over the whole band (the sinc^2's tail beyond
        # 400 f_ref holds under 0.1 % of it)
        kp = 0.9e6
        f = np.linspace(1.0, 400 * F_REF, 4000001)
        s_f = spectra.pbank_quantization(f, kp, F_REF) * f ** 2
        self.assertTrue(close(np.trapezoid(s_f, f), kp ** 2 / 12, 2e-3))

    def test_pbank_step_doubled_shows(self):
        f = spectra.offset_grid()
        a = spectra.rms_jitter(f, spectra.pbank_quantization(f, 1e6, F_REF), F0)
        b = spectra.rms_jitter(f, spectra.pbank_quantization(f, 2e6, F_REF), F0)
        self.assertTrue(close(b / a, 2.0, 1e-9))


class Oscillator(unittest.TestCase):
    """[HL], white and 1/f sources: L = Gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2) for white noise; the 1/f^3 corner at
    f_1/f Gamma_dc^2 / Gamma_rms^2 for stationary noise."""

    x = np.linspace(0, 2 * np.pi, 36, endpoint=False)

    def test_isf_stats(self):
        rms, dc = spectra.isf_stats(self.x, 0.3 + np.cos(self.x))
        # (36 samples, linearly interpolated: 0.3 % under the rms of the smooth function)
        self.assertTrue(close(rms, np.sqrt(0.09 + 0.5), 5e-3), rms)
        self.assertTrue(close(dc, 0.3, 1e-3), dc)

    def test_white_matches_hajimiri_lee(self):
        q, s_i, f = 0.4e-12, 1e-21, np.array([1e6])
        gamma = 0.3 + np.cos(self.x)
        rms, _ = spectra.isf_stats(self.x, gamma)
        s, c_w, c_f = spectra.oscillator_phase_noise(f, self.x, gamma, q, self.x, {"m1": np.full(36, s_i)}, {},
                                                     nodes=1)
        want_l = 10 * np.log10(rms ** 2 * s_i / (2 * q ** 2 * (2 * np.pi * 1e6) ** 2))
        self.assertAlmostEqual(float(spectra.l_dbc(s[0])), want_l, places=2)
        self.assertEqual(c_f, 0.0)
        # three equal nodes: three times the noise (4.77 dB)
        s3, _, _ = spectra.oscillator_phase_noise(f, self.x, gamma, q, self.x, {"m1": np.full(36, s_i)}, {}, nodes=3)
        self.assertTrue(close(s3[0] / s[0], 3.0, 1e-9))

    def test_flicker_corner(self):
        # stationary white S_w and flicker K / f: corner K / S_w * Gamma_dc^2 / Gamma_rms^2
        gamma = 0.3 + np.cos(self.x)
        rms, dc = spectra.isf_stats(self.x, gamma)
        s_w, k = 1e-21, 1e-14                       # the device's own 1/f corner: 10 MHz
        _, c_w, c_f = spectra.oscillator_phase_noise(np.array([1e6]), self.x, gamma, 1e-12, self.x,
                                                     {"m1": np.full(36, s_w)}, {"m1": np.full(36, k)})
        self.assertTrue(close(c_f / c_w, k / s_w * dc ** 2 / rms ** 2, 2e-3), (c_f / c_w,))
        # a symmetric ISF (no dc) takes no flicker to the carrier
        _, _, c0 = spectra.oscillator_phase_noise(np.array([1e6]), self.x, np.cos(self.x), 1e-12, self.x,
                                                  {"m1": np.full(36, s_w)}, {"m1": np.full(36, k)})
        self.assertLess(c0, 1e-6 * c_f)

    def test_cyclostationary(self):
        # noise only where Gamma is zero reaches no phase; noise only where |Gamma| is largest, all of it
        x = np.linspace(0, 2 * np.pi, 720, endpoint=False)
        gamma = np.sin(x)
        near_zero = (np.abs(np.sin(x)) < 0.05).astype(float) * 1e-21
        _, c_w0, _ = spectra.oscillator_phase_noise(np.array([1e6]), x, gamma, 1e-12, x, {"m": near_zero}, {})
        _, c_w1, _ = spectra.oscillator_phase_noise(np.array([1e6]), x, gamma, 1e-12, x,
                                                    {"m": np.full(720, 1e-21)}, {})
        self.assertLess(c_w0, 1e-3 * c_w1)
        # two devices each on half the cycle add in power, not in amplitude
        k1 = np.where(np.sin(x) > 0, 1e-14, 0.0)
        k2 = np.where(np.sin(x) <= 0, 1e-14, 0.0)
        g = 0.2 + np.sin(x)
        _, _, apart = spectra.oscillator_phase_noise(np.array([1e6]), x, g, 1e-12, x, {}, {"p": k1, "n": k2})
        a1 = np.mean(g * np.sqrt(k1))
        a2 = np.mean(g * np.sqrt(k2))
        self.assertTrue(close(apart, (a1 ** 2 + a2 ** 2) / (1e-24 * 4 * np.pi ** 2), 1e-2))
        self.assertFalse(close(apart, (a1 + a2) ** 2 / (1e-24 * 4 * np.pi ** 2), 0.5))


    def test_shared_source(self):
        # a rail's device drives the three nodes at once: with a constant Gamma its three contributions
        # add in amplitude (9 times one node's power, against 3 times for independent sources) ...
        x = np.linspace(0, 2 * np.pi, 720, endpoint=False)
        s_w, k = np.full(720, 1e-21), np.full(720, 1e-14)
        _, w_ind, f_ind = spectra.oscillator_phase_noise(np.array([1e6]), x, np.full(720, 0.5), 1e-12, x,
                                                         {"r": s_w}, {"r": k}, nodes=3)
        _, w_sh, f_sh = spectra.oscillator_phase_noise(np.array([1e6]), x, np.full(720, 0.5), 1e-12, x,
                                                       {"r": s_w}, {"r": k}, nodes=3, shared={"r"})
        self.assertTrue(close(w_sh / w_ind, 3.0, 1e-6))
        self.assertTrue(close(f_sh / f_ind, 3.0, 1e-6))
        # ... and with a first-harmonic Gamma the three rotations cancel: no phase at all
        _, w0, _ = spectra.oscillator_phase_noise(np.array([1e6]), x, np.cos(x), 1e-12, x, {"r": s_w}, {},
                                                  nodes=3, shared={"r"})
        self.assertLess(w0, 1e-6 * w_ind)


class IsfExtraction(unittest.TestCase):
    """budget/isf.py's extraction on three synthetic ring nodes with a known ISF, against an unkicked
    reference: each kick displaces its node by q / C at once and shifts every later edge by
    -Gamma(x) (q / q_max) T / (2 pi); both runs drift alike (a supply still settling), which must drop out."""

    def synthetic(self, truth, drift):
        import isf
        vdd, period, c_node = 0.7, 155e-12, 0.7e-12
        q_max = c_node * vdd
        kicks, tstop, _ = isf.schedule(1 / period)
        t = np.arange(0.0, tstop, 0.05e-12)
        offs = {"na": 0.0, "nc": 2 * np.pi / 3, "nb": 4 * np.pi / 3}   # NC lags NA a third of a period
        slow = drift * (t - t[-1] / 2) ** 2 / period                    # the common drift (s of delay)
        shift = np.zeros_like(t)
        bumps = {n: np.zeros_like(t) for n in isf.NODES}
        total, xs, gs = 0.0, [], []
        for tk, node in kicks:
            tc = tk + 1.5 * isf.T_EDGE
            t_end = tk + 3 * isf.T_EDGE
            x = (2 * np.pi * (tc - total - np.interp(tc, t, slow)) / period - offs[node]) % (2 * np.pi)
            s = -truth(x) * (isf.Q_KICK / q_max) * period / (2 * np.pi)
            xs.append(x)
            gs.append(truth(x))
            # the node's displacement: it grows while the charge goes in, then the stage takes it away
            during = (t >= tk) & (t < t_end)
            after = t >= t_end
            bumps[node][during] += isf.Q_KICK / c_node * (t[during] - tk) / (t_end - tk)
            bumps[node][after] += isf.Q_KICK / c_node * np.exp(-(t[after] - t_end) / 1e-12)
            total += s
            shift[t >= t_end + 2e-12] += s
        w, w0 = {"time": t}, {"time": t}
        for n in isf.NODES:
            # a swing of vdd (0 .. vdd): q_max = C vdd
            w[f"v(xf.xdco.{n})"] = vdd / 2 * (1 + np.sin(2 * np.pi * (t - shift - slow) / period - offs[n])) + bumps[n]
            w0[f"v(xf.xdco.{n})"] = vdd / 2 * (1 + np.sin(2 * np.pi * (t - slow) / period - offs[n]))
        return isf.extract(w, w0, "xdco", kicks, vdd), np.array(xs), np.array(gs), q_max, period

    def check(self, drift):
        out, xs, gs, q_max, period = self.synthetic(lambda x: 0.1 + 0.8 * np.sin(x + 0.4), drift)
        self.assertTrue(close(out["q_max"], q_max, 0.03), out["q_max"])
        self.assertLess(np.max(np.abs(out["gamma"] - gs)), 0.03 * 0.9, (out["gamma"][:6], gs[:6]))
        # phases: each kick's x within a 200th of a cycle
        dx = np.angle(np.exp(1j * (out["x"] - xs)))
        self.assertLess(np.max(np.abs(dx)), 2 * np.pi / 200)
        _, dc = spectra.isf_stats(out["x"], out["gamma"])
        self.assertTrue(close(dc, 0.1, 0.1), dc)

    def test_known_isf(self):
        self.check(0.0)

    def test_common_drift_drops_out(self):
        # 2 ps of delay at each end of the run (a frequency drifting by 0.1 %), four times the largest
        # kick's shift, common to both runs
        self.check(2e-12 * 155e-12 / 4.85e-9 ** 2)


if __name__ == "__main__":
    unittest.main()
