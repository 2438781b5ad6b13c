"""The DCO's impulse sensitivity function (ISF) from charge kicks in one transient of the transistor DCO.

The deck is the model fit's DCO side of the top level (benches/model_fit.py: spice/adpll.sp's code buffers,
DCO, retime flop and output buffer into the spine, the TDC cut down to the gates its DCO port reaches, the
divider to its first cell), so each ring node carries its real tap and its next stages, at the 6.5 GHz
operating codes the fit found at the corner (band, I, P = 15). Into the three ring nodes in turn go KICKS
short current pulses of charge Q_KICK each (a trapezoid of 1 ps edges and 1 ps top), one every SPACING
periods: the phase shift of each settles within SETTLE periods, before the next, and each node's kicks
step through its cycle by the golden section. The maximum time step is a 200th of the period ("Known
traps of the tools and the kit", Oscillator and noise: 200 steps a cycle for jitter).

The same deck runs beside it with the kicks' sources at zero (the same breakpoints, so the time step
follows the same rule): any slow drift of the ring (its supply network still settling, the time step's own
error) is common to both runs and drops out. Every crossing of the three nodes (rising and falling,
mid-rail) in the kicked run is taken against the reference's nearest one; the delay held between kicks
(once each kick's shift has settled, SETTLE periods on) steps at each kick by its shift s_k. Kick k's phase
shift is dphi_k = -2 pi s_k / T (an earlier edge is a phase advance), and [HL, the ISF]
Gamma(x_k) = dphi_k q_max / q, x_k the kick's phase in its node's own cycle (from the node's rising
mid-rail crossing). q_max = C_node (V_max - V_min): the node's capacitance from the kicks' own voltage
steps (median of q / dV, dV against the reference at the same point of the cycle), times the node's swing.
"""
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from spicerun import SimError, crossings, read_raw  # noqa: E402

from spectra import isf_stats  # noqa: E402

KICKS = 30            # 10 a node, 30 phases of the cycle in all (the known traps ask 20 to 50)
Q_KICK = 8e-15        # C: 2 % of q_max at tt (0.39 pC a node): the largest shift 0.54 ps, a 300th of a period
T_EDGE = 1e-12        # the kick's rise, top and fall (charge = I * 2 ps)
SPACING = 1.206       # periods between kicks: each node's kicks step by 3 x 0.206 = 0.618 of a period, the
                      # golden section, so that they spread over the cycle whatever the ring's exact period
SETTLE = 0.6          # periods after a kick whose crossings are left out (the shift settles within it:
                      # the delay against the unkicked run spreads by 2 to 3 fs within a window)
T_RUN_IN = 1.2e-9     # the supply's ramp and the ring's start (it oscillates from 0.2 to 0.8 ns at every
                      # corner; a drift after it is common to the unkicked run and drops out)
REF_PERIODS = 6       # unkicked periods before the first kick (the delay before any kick: zero)
STEPS_A_CYCLE = 200   # the largest time step, a 200th of the period (the known traps: 200 a cycle for jitter)
NODES = ("na", "nb", "nc")


def schedule(f_op):
    """Kick times and nodes for a ring at F_OP: [(t_start, node)], the run's end, the period guess."""
    t0 = 1.0 / f_op
    first = T_RUN_IN + REF_PERIODS * t0
    step = SPACING * t0
    kicks = [(first + k * step, NODES[k % 3]) for k in range(KICKS)]
    return kicks, kicks[-1][0] + 2 * t0, t0


def kick_sources(dco, kicks, q=Q_KICK):
    """One PWL current source a ring node, a trapezoid of charge Q for each of its kicks (into the node)."""
    amp = q / (2 * T_EDGE)
    lines = [f"* charge kicks: {q * 1e15:.3g} fC each ({amp * 1e3:.3g} mA, {T_EDGE * 1e12:.0f} ps edges and top), "
             f"into each ring node in turn"]
    for node in NODES:
        pts = ["0 0"]
        for t, n in kicks:
            if n == node:
                pts += [f"{t:.6e} 0", f"{t + T_EDGE:.6e} {amp:.6e}", f"{t + 2 * T_EDGE:.6e} {amp:.6e}",
                        f"{t + 3 * T_EDGE:.6e} 0"]
        lines.append(f"ik_{node} 0 xf.{dco}.{node} pwl({' '.join(pts)})")
    return lines


def pad_supplies(ports):
    """The top level's supply bumps (ports named *_PAD: each domain's package, grid and decoupling sit
    inside spice/adpll.sp) on the bench's supply, where the fit's deck leaves them without a source."""
    return [f"v_{p.lower()} {p.lower()} vdd 0" for p in ports if p.lower().endswith("_pad")
            and p.lower() not in ("vdd",)]


def run(corner, band, i, f_op, tag="isf_kicks"):
    """The kicked transient and its reference (the same deck, the kicks' sources at zero: the same
    breakpoints for the time step) side by side at CORNER (a spicerun.Corner) at codes BAND, I, P = 15
    (N = 26), the period planned from F_OP. Returns the ISF and its figures."""
    net, dco, ports = model_fit.fit_netlist()
    (corner.folder / "fit_netlist.sp").write_text(net)
    kicks, tstop, t_guess = schedule(f_op)
    tmax = t_guess / STEPS_A_CYCLE
    probes = [f"v(xf.{dco}.{n})" for n in NODES]
    sched = [(0.0, model_fit.codes(band, i, n=26))]
    decks = {}
    for name, q in ((tag, Q_KICK), (f"{tag}_ref", 0.0)):
        decks[name] = model_fit.dco_deck(corner, "fit_dco_table", ports, sched, tstop, probes, f"{name}.raw",
                                         extra=kick_sources(dco, kicks, q) + pad_supplies(ports),
                                         tmax=f"{tmax:.4e}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(corner.run, text, name) for name, text in decks.items()}
        walls = {}
        for name, job in jobs.items():
            try:
                walls[name] = job.result()[1]
            except SimError:
                corner.stop_all()
                raise
    w = read_raw(corner.folder / f"{tag}.raw")
    w0 = read_raw(corner.folder / f"{tag}_ref.raw")
    out = extract(w, w0, dco, kicks, corner.vdd)
    out.update({"wall_s": walls[tag], "wall_ref_s": walls[f"{tag}_ref"], "tmax_s": tmax, "band": band, "i": i,
                "dco": dco, "raw_ref": corner.folder / f"{tag}_ref.raw"})
    return out


def extract(w, w0, dco, kicks, vdd, q=Q_KICK):
    """Gamma at each kick from the crossings of the three nodes in the kicked run W against the reference
    run W0 (see the module's docstring)."""
    t, t0 = w["time"], w0["time"]
    v = {n: w[f"v(xf.{dco}.{n})"] for n in NODES}
    v0 = {n: w0[f"v(xf.{dco}.{n})"] for n in NODES}
    tk = np.array([k[0] + 1.5 * T_EDGE for k in kicks])       # the kicks' centres
    rise0 = {}
    lags, where = [], []                                        # each crossing's delay against the reference
    for n in NODES:
        for rising in (True, False):
            c = crossings(t, v[n], vdd / 2, rising=rising)
            c0 = crossings(t0, v0[n], vdd / 2, rising=rising)
            c, c0 = c[c > T_RUN_IN], c0[c0 > T_RUN_IN - 0.5e-9]
            if rising:
                rise0[n] = c0
            if len(c) < 3 or len(c0) < 3:
                raise SimError("isf: fewer than three periods of the ring (it did not start)")
            j = np.clip(np.searchsorted(c0, c), 1, len(c0) - 1)
            near = np.where(np.abs(c - c0[j - 1]) < np.abs(c - c0[j]), c0[j - 1], c0[j])
            lags.append(c - near)
            where.append(c)
    lags, where = np.concatenate(lags), np.concatenate(where)
    period = float(np.median(np.diff(rise0["na"])))
    settle = SETTLE * period
    # the delay held in each window: before the first kick, and after each kick once its shift has settled
    bounds = [(tk[0] - 3 * period, tk[0] - 2 * T_EDGE)]
    bounds += [(tk[k] + settle, (tk[k + 1] if k + 1 < len(tk) else np.inf) - 2 * T_EDGE) for k in range(len(tk))]
    held, spread = [], []
    for lo, hi in bounds:
        sel = (where > lo) & (where < hi)
        if sel.sum() < 2:
            raise SimError(f"isf: fewer than two crossings between {lo * 1e9:.3f} and {hi * 1e9:.3f} ns")
        held.append(float(np.mean(lags[sel])))
        spread.append(float(np.std(lags[sel])))
    held = np.array(held)
    shifts = np.diff(held)                                      # each kick's own shift (s)
    # each kick's phase in its node's own cycle: the reference's rising crossing before it, moved by the
    # delay the earlier kicks left
    x_k, node_k, c_node = [], [], []
    for k, (tk0, node) in enumerate(kicks):
        r = rise0[node] + held[k]
        x_k.append(2 * np.pi * ((tk[k] - r[r < tk[k]][-1]) / period % 1.0))
        node_k.append(node)
        # the node's displacement at the kick's end against the reference at the same point of its cycle
        t_end = tk0 + 3 * T_EDGE
        dv = np.interp(t_end, t, v[node]) - np.interp(t_end - held[k], t0, v0[node])
        if abs(dv) > 1e-4:
            c_node.append(q / dv)
    x_k = np.array(x_k)
    dphi = -2 * np.pi * shifts / period
    sel = (t0 > T_RUN_IN) & (t0 < tk[0])
    swing = float(np.mean([v0[n][sel].max() - v0[n][sel].min() for n in NODES]))
    c_med = float(np.median(c_node))
    q_max = c_med * swing
    gamma = dphi * q_max / q
    out = {"x": x_k, "node": np.array(node_k), "dphi": dphi, "gamma": gamma, "q_max": q_max, "q": q,
           "c_node": c_med, "swing": swing, "period": period, "f0": 1.0 / period,
           "window_spread_ps": float(np.max(spread) * 1e12), "pre_kick_lag_ps": float(held[0] * 1e12),
           "shift_max_ps": float(np.max(np.abs(shifts)) * 1e12), "edges": int(len(lags))}
    rms, dc = isf_stats(x_k, gamma)
    out["gamma_rms"], out["gamma_dc"] = rms, dc
    for n in NODES:
        sel = out["node"] == n
        out[f"gamma_rms_{n}"], out[f"gamma_dc_{n}"] = isf_stats(x_k[sel], gamma[sel])
    return out
