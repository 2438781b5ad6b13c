"""The jitter budget's equations: each random source's phase noise, its shaping by the sampled closed loop,
and the integration to random jitter. No simulator here: budget/jitter.py feeds these functions the
schematic sensitivities and device noise, and budget/tests/ feeds them known spectra.

Conventions (every spectrum here): S_phi(f) is the single-sided power spectral density of the output's
excess phase in rad^2/Hz at offset f (Hz) from the carrier f0; L(f) = S_phi(f) / 2 in dBc/Hz (IEEE Std
1139, "Standard Definitions of Physical Quantities for Fundamental Frequency and Time Metrology", the
definition of L(f)). Current noise S_i is single-sided, A^2/Hz, as ngspice's .noise gives it. Times are in
seconds, frequencies in Hz.

Sources by title and section:
  [HL]  A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC
        1998: its sections on the impulse sensitivity function, on phase noise from white and 1/f sources
        (the upconversion of 1/f noise and the 1/f^3 corner), and on cyclostationary noise sources.
  [SB]  R. B. Staszewski and P. T. Balsara, "Phase-Domain All-Digital Phase-Locked Loop", IEEE TCAS-II
        2005: its sections on the TDC's resolution and on the DCO's frequency quantization.
  [Arch] the architecture, section 3 (Loop gain; Jitter): the sampled loop with the half-period latency.
"""
import numpy as np

F_LO, F_HI = 10e3, 100e6          # the integration band (architecture section 3, Jitter)


# ---------------------------------------------------------------- integration

def offset_grid(f_lo=F_LO, f_hi=F_HI, per_decade=400):
    """A logarithmic grid of offsets from F_LO to F_HI, both ends included."""
    n = int(round(np.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def phase_variance(f, s_phi):
    """sigma_phi^2 = integral over f of S_phi(f) df (rad^2), single-sided S_phi on the grid F.

    The trapezoid rule on ln f (S_phi f d ln f), so that power laws are integrated accurately on a
    logarithmic grid."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(s_phi, dtype=float) * f
    lnf = np.log(f)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(lnf)))


def rms_jitter(f, s_phi, f0):
    """Random jitter in seconds: sigma_t = sigma_phi / (2 pi f0), sigma_phi^2 = phase_variance(f, s_phi)."""
    return float(np.sqrt(phase_variance(f, s_phi)) / (2 * np.pi * f0))


def l_dbc(s_phi):
    """L(f) in dBc/Hz: 10 log10(S_phi / 2) (IEEE Std 1139, the definition of L(f))."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# ---------------------------------------------------------------- the sampled loop [Arch]

def loop_gain(f, g, alpha, zero_ratio, f_ref):
    """The sampled open loop at z = exp(j 2 pi f / f_ref) [Arch, Loop gain]:

        L(z) = G (1 + (b/a) z / (z - 1)) (alpha z^-1 + 1 - alpha) / (z - 1)

    e_k = (x_k - u_k) / D, y_k = a e_k + s_k with s_k = s_(k-1) + b e_k; the codes change on REFB, half a
    reference period after the comparison, so DIVR's next edge moves by the code of the last update for
    the share 1 - alpha of the cycle after REFB's edge and by the one before for alpha. G = a N dT_P / D is
    the loop gain per reference cycle; zero_ratio = b / a. benches/model.py's loop equation check is this
    same function."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    return g * (1 + zero_ratio * z / (z - 1)) * (alpha / z + 1 - alpha) / (z - 1)


def closed_loop(f, g, alpha, zero_ratio, f_ref):
    """H = L / (1 + L): the output's time error over a time error at the TDC's input (the reference's
    transfer); 1 - H = 1 / (1 + L) is the transfer of a phase error born in the DCO."""
    lg = loop_gain(f, g, alpha, zero_ratio, f_ref)
    return lg / (1 + lg)


def bandwidth(f, h):
    """The -3 dB frequency of |H| on the grid F (the first point below -3.0103 dB) and the peaking in dB."""
    mag = 20 * np.log10(np.abs(h))
    below = np.nonzero(mag < -3.0103)[0]
    return (float(f[below[0]]) if len(below) else float("nan")), float(max(0.0, mag.max()))


# ---------------------------------------------------------------- quantization [SB]

def tdc_quantization(f, step, f_ref, f0):
    """The TDC's quantization at the loop's input [SB, the TDC's resolution]: a white time error of
    variance D^2 / 12 a reference cycle, single-sided over 0 .. f_ref / 2, so S_t = (D^2 / 12) / (f_ref / 2)
    (s^2/Hz); as the output's phase, S_phi = (2 pi f0)^2 S_t, i.e. L = ((2 pi)^2 / 12) (D / T0)^2 / f_ref.
    Unshaped: the loop applies |H|^2."""
    s_t = step ** 2 / 12 / (f_ref / 2)
    return np.full_like(np.asarray(f, dtype=float), (2 * np.pi * f0) ** 2 * s_t)


def pbank_quantization(f, kp, f_ref):
    """The proportional bank's quantization [SB, the DCO's frequency quantization]: the code error (uniform,
    one code wide, variance 1/12) is a white frequency error kp e_q held for a reference period (zero-order
    hold): S_f = kp^2 (1/12) / (f_ref / 2) sinc^2(f / f_ref) (Hz^2/Hz), and as phase S_phi = S_f / f^2, i.e.
    L = (1/12) (kp / f)^2 (1 / f_ref) sinc^2(f / f_ref). Unshaped: the loop applies |1 - H|^2."""
    f = np.asarray(f, dtype=float)
    s_f = kp ** 2 / 12 / (f_ref / 2) * np.sinc(f / f_ref) ** 2
    return s_f / f ** 2


def edge_jitter(f, sigma_t, f_ref, f0, k_t=0.0):
    """A time error on each reference cycle's comparison (the reference buffer's and the feedback path's
    edges): white, SIGMA_T rms a cycle, S_t = sigma_t^2 / (f_ref / 2), plus flicker S_t = K_T / f; as the
    output's phase S_phi = (2 pi f0)^2 S_t. Unshaped: the loop applies |H|^2, as to the TDC's quantization."""
    f = np.asarray(f, dtype=float)
    return (2 * np.pi * f0) ** 2 * (sigma_t ** 2 / (f_ref / 2) + k_t / f)


# ---------------------------------------------------------------- the oscillator [HL]

def isf_stats(x, gamma):
    """Gamma_rms = sqrt((1 / 2 pi) integral of Gamma^2 dx) and Gamma_dc = (1 / 2 pi) integral of Gamma dx
    [HL, the impulse sensitivity function: Gamma(x) = c0 / 2 + sum c_n cos(n x + theta_n), so Gamma_dc = c0 / 2]."""
    grid = np.linspace(0, 2 * np.pi, 2048, endpoint=False)
    g = np.interp(grid, *_sorted(x, gamma), period=2 * np.pi)
    return float(np.sqrt(np.mean(g ** 2))), float(np.mean(g))


def _sorted(x, y):
    x = np.mod(np.asarray(x, dtype=float), 2 * np.pi)
    k = np.argsort(x)
    return x[k], np.asarray(y, dtype=float)[k]


def oscillator_phase_noise(f, x_isf, gamma, q_max, x_noise, s_white, k_flicker, nodes=1, shared=()):
    """The free-running oscillator's S_phi(f) from its impulse sensitivity and cyclostationary noise [HL].

    The excess phase is phi(t) = (1 / q_max) integral of Gamma(w0 tau) i(tau) d tau [HL, the ISF].
    The noise current that device d drives into a node at phase x of the node's cycle is white, S_d(x),
    plus flicker, K_d(x) / f (each device's noise a stationary process amplitude-modulated by its bias over
    the cycle) [HL, cyclostationary sources: Gamma_eff(x) = Gamma(x) alpha(x)]. Then [HL, white and 1/f
    sources]:

      white:   S_phi,w(f) = sum_d nodes (1 / 2 pi) integral Gamma(x)^2 S_d(x) dx / (q_max^2 (2 pi f)^2)
      flicker: S_phi,f(f) = sum_d nodes [(1 / 2 pi) integral Gamma(x) sqrt(K_d(x)) dx]^2 / (q_max^2 (2 pi f)^2 f)

    (only the dc of Gamma_eff carries 1/f noise to the carrier; white noise near every harmonic folds in
    through Gamma's whole Fourier series, hence Gamma_rms), and the 1/f^3 corner is where the two meet:
    f_c3 = (flicker coefficient) / (white coefficient), for stationary noise f_1/f Gamma_dc^2 / Gamma_rms^2.

    NODES equal nodes, each a rotation of the others by a share of the cycle, see the same Gamma and the
    same noise in their own cycle. A device in SHARED (a rail's device) drives all nodes at once with one
    noise current: its contributions add coherently, Gamma_eff(x) = sum_n Gamma(x_n) sqrt(S_d(x_n)) with
    x_n = x - 2 pi n / nodes, in place of nodes times one node's.

    X_ISF, GAMMA: the ISF's samples (rad, dimensionless); Q_MAX (C); X_NOISE: the phases of the noise's
    bias points; S_WHITE: {device: [S_d at each point]} (A^2/Hz); K_FLICKER: {device: [K_d at each point]}
    (A^2). Returns (S_phi on F, white coefficient c_w, flicker coefficient c_f): S_phi = c_w / f^2 + c_f / f^3."""
    m = 2040                                 # grid points over the cycle: a multiple of 1 to 6 nodes
    if m % nodes:
        raise ValueError(f"{nodes} nodes do not divide the cycle's {m} grid points")
    xg = np.linspace(0, 2 * np.pi, m, endpoint=False)
    g = np.interp(xg, *_sorted(x_isf, gamma), period=2 * np.pi)
    norm = q_max ** 2 * (2 * np.pi) ** 2

    def on_grid(v):
        return np.maximum(np.interp(xg, *_sorted(x_noise, v), period=2 * np.pi), 0.0)

    def coherent(a):
        # sum over the nodes of Gamma a, each node a rotation of the first by m / nodes grid points
        return sum(np.roll(g * a, k * m // nodes) for k in range(nodes))

    c_w, c_f = 0.0, 0.0
    for d, sd in s_white.items():
        a = np.sqrt(on_grid(sd))
        c_w += (np.mean(coherent(a) ** 2) if d in shared else nodes * np.mean((g * a) ** 2)) / norm
    for d, kd in k_flicker.items():
        a = np.sqrt(on_grid(kd))
        c_f += (np.mean(coherent(a)) ** 2 if d in shared else nodes * np.mean(g * a) ** 2) / norm
    f = np.asarray(f, dtype=float)
    return c_w / f ** 2 + c_f / f ** 3, float(c_w), float(c_f)
