"""Figures of bench "div", from the waveforms the deck wrote (div_waves.txt in $SIGNOFF_DIR).

Division ratios: DIVR rising-edge intervals over the mean OUTA period, in each NSEL window after the
code change has settled. Retime margins: the retime copies' data walk gives the flop's own setup time
(latest data before the sampling edge that is still caught with a clock-to-Q within 10 % of nominal)
and hold time (earliest data after the edge that leaves the sampled value and Q untouched), for each
data polarity; the margins are the real DIV transitions' distances to the sampling (falling) OUTA edges
less those times, the smallest over N = 16, 22 and 26. Duties at 50 % of the supply; powers from each
block's own supply over whole periods.

Output buffer on the transistor DCO (design review R22), through the enabled clock gate (R27: CLKOUT's
real path; outbuf_duty_shift is the gate's and the buffer's together), from the second run (div_duty.txt): the DCO at
its 6.5 GHz operating codes until TQ, then at its 4.0 GHz codes (found by the deck's control section from
the first run's band sweep). In each, over the whole CLKOUT periods of its window (the last nanosecond
before TQ; from 0.8 ns after TQ to the end): the frequency reached, CLKOUT's duty (clkout_duty_pct,
printed once for each frequency: the project's row output_duty judges both), the tap OUTC's own duty and
the output buffer's power. Codes that miss their target by more than 2 % are not operating codes: the
script then says so and exits non-zero, so that the run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

COLS = ["outa", "div", "divr", "dxa", "qxa", "dxb", "qxb", "ref", "refb", "fin", "fq0",
        "iddd", "iddr", "iddb", "ns1"]
DUTY_COLS = ["na", "dcoc", "clkout", "iddo"]
TQ, TQ2 = 2.2e-9, 4.4e-9                       # the deck's tq and tq2: the code change and the run's end
DUTY_WINDOWS = {65: (6.5e9, TQ - 1.0e-9, TQ), 40: (4.0e9, TQ + 0.8e-9, TQ2)}
F_TOL = 0.02
WINDOWS = {16: (2.0e-9, 9.0e-9), 22: (9.0e-9, 20.0e-9), 26: (20.0e-9, 33.0e-9)}
T0, OMIN, OSTEP, NTEST = 6 / 6.5e9, -10e-12, 1.5e-12, 100


def load(folder, name="div_waves.txt", cols=COLS):
    raw = np.loadtxt(folder / name)
    t = raw[:, 0]
    return t, {c: raw[:, 2 * k + 1] for k, c in enumerate(cols)}


def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated; edge = +1 rising, -1 falling."""
    above = v > level
    idx = np.where(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        rising = above[i + 1]
        if (edge > 0) != rising:
            continue
        out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def mean_power(t, i, vdd, ta, tb):
    sel = (t >= ta) & (t <= tb)
    return -vdd * np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def flop_times(t, w, vdd, fall, dname, qname, tper):
    """Setup and hold of a retime copy for each data polarity, from its data walk."""
    half = vdd / 2
    res = {}
    for pol in (+1, -1):
        dts = crossings(t, w[dname], half, pol)
        qall = np.sort(np.concatenate([crossings(t, w[qname], half, +1), crossings(t, w[qname], half, -1)]))
        rows = []
        for td in dts:
            if td < T0 or td > T0 + 2 * tper * NTEST:
                continue
            # the sampling edge the walk aims at is the falling edge nearest to the data toggle
            f = fall[np.argmin(np.abs(fall - td))]
            fnext = fall[fall > f + tper / 2][0]
            o = td - f                              # data after the edge: positive
            q1 = qall[qall > f]
            tq = q1[0] if len(q1) else np.inf
            caught = tq < fnext                     # Q moved on this edge
            rows.append((o, caught, tq - f, len(qall[(qall > f) & (qall < fnext)])))
        rows.sort()
        o = np.array([r[0] for r in rows])
        caught = np.array([r[1] for r in rows])
        tcq = np.array([r[2] for r in rows])
        nq = np.array([r[3] for r in rows])
        early = o < o.min() + 15e-12
        tcq_nom = np.median(tcq[early & caught])
        clean_catch = caught & (tcq <= 1.1 * tcq_nom) & (nq == 1)
        clean_miss = (~caught) & (nq == 0)
        # setup: the latest offset such that every earlier one is a clean catch
        bad = np.where(~clean_catch)[0]
        i_s = (bad[0] - 1) if len(bad) else len(o) - 1
        tsu = -o[i_s] if i_s >= 0 else np.nan
        # hold: the earliest offset such that every later one is a clean miss
        bad = np.where(~clean_miss)[0]
        i_h = (bad[-1] + 1) if len(bad) else 0
        th = o[i_h] if i_h < len(o) else np.nan
        if not clean_miss[-1] or not clean_catch[0]:
            tsu = th = np.nan                       # the walk did not span the window
        res[pol] = (tsu, th, tcq_nom)
    return res


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    t, w = load(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(w["outa"][t > 2e-9])))
    half = vdd / 2
    rise = crossings(t, w["outa"], half, +1)
    fall = crossings(t, w["outa"], half, -1)
    tper = np.mean(np.diff(rise[rise > 1e-9]))
    print(f"fclk_ghz = {1e-9 / tper:.4f}")
    outa_duty = np.mean([(f - r) for r, f in zip(rise[rise > 2e-9], fall[fall > rise[rise > 2e-9][0]])]) / tper
    print(f"outa_duty_pct = {100 * outa_duty:.2f}")

    # division ratios: DIVR rising intervals, skipping the first DIVR edge after a code change
    divr_r = crossings(t, w["divr"], half, +1)
    ratios = {}
    for n, (ta, tb) in WINDOWS.items():
        e = divr_r[(divr_r > ta) & (divr_r < tb)]
        e = e[1:] if n != 16 else e
        iv = np.round(np.diff(e) / tper, 3)
        ratios[n] = iv
        print(f"n{n} = {iv[-1] if len(iv) else float('nan'):.3f}")
        print(f"n{n}_intervals = {len(iv)}")
        print(f"n{n}_spread = {(iv.max() - iv.min()) if len(iv) else float('nan'):.3f}")

    # retime flop: its own setup and hold times, from the two copies' data walks
    fa = flop_times(t, w, vdd, fall, "dxa", "qxa", tper)
    fb = flop_times(t, w, vdd, fall, "dxb", "qxb", tper)
    need = {pol: (np.nanmax([fa[pol][0], fb[pol][0]]), np.nanmax([fa[pol][1], fb[pol][1]])) for pol in (+1, -1)}
    print(f"tsu_rise_ps = {1e12 * need[+1][0]:.2f}")
    print(f"tsu_fall_ps = {1e12 * need[-1][0]:.2f}")
    print(f"thold_rise_ps = {1e12 * need[+1][1]:.2f}")
    print(f"thold_fall_ps = {1e12 * need[-1][1]:.2f}")
    print(f"retime_tcq_ps = {1e12 * fa[+1][2]:.2f}")

    # the real DIV transitions against the sampling (falling) edges, per N window
    setups, holds, delays = [], [], []
    for n, (ta, tb) in WINDOWS.items():
        s_n, h_n = [], []
        for pol in (+1, -1):
            for td in crossings(t, w["div"], half, pol):
                if not (ta + 2e-9 < td < tb) or td < fall[0] or td > fall[-1]:
                    continue
                fprev = fall[fall < td][-1]
                fnext = fall[fall > td][0]
                rprev = rise[rise < td][-1]
                delays.append(td - rprev)
                s_n.append((fnext - td) - need[pol][0])
                h_n.append((td - fprev) - need[pol][1])
        print(f"setup_n{n}_ps = {1e12 * min(s_n):.2f}")
        print(f"hold_n{n}_ps = {1e12 * min(h_n):.2f}")
        setups += s_n
        holds += h_n
    print(f"setup_ps = {1e12 * min(setups):.2f}")
    print(f"hold_ps = {1e12 * min(holds):.2f}")
    print(f"div_delay_min_ps = {1e12 * min(delays):.2f}")
    print(f"div_delay_max_ps = {1e12 * max(delays):.2f}")
    dr = divr_r[divr_r > 2e-9]
    print(f"divr_delay_ps = {1e12 * np.median([d - fall[fall < d][-1] for d in dr]):.2f}")

    # reference buffer: duty of REF, REFB the inverse
    rr = crossings(t, w["ref"], half, +1)
    rf = crossings(t, w["ref"], half, -1)
    rr = rr[rr > 2e-9]
    highs = [rf[rf > r][0] - r for r in rr if np.any(rf > r)]
    tref = np.mean(np.diff(rr))
    print(f"ref_duty_pct = {100 * np.mean(highs) / tref:.2f}")
    br = crossings(t, w["refb"], half, +1)
    print(f"refb_skew_ps = {1e12 * np.median([b - rf[np.argmin(np.abs(rf - b))] for b in br[br > 2e-9]]):.2f}")

    # powers: divider over whole DIVR periods of the N = 26 window, retime too;
    # the reference buffer over whole reference periods
    e26 = divr_r[(divr_r > WINDOWS[26][0] + 4e-9)]
    ta, tb = e26[0], e26[-1]
    print(f"div_mw = {1e3 * mean_power(t, w['iddd'], vdd, ta, tb):.4f}")
    print(f"retime_mw = {1e3 * mean_power(t, w['iddr'], vdd, ta, tb):.4f}")
    print(f"refbuf_mw = {1e3 * mean_power(t, w['iddb'], vdd, rr[0], rr[-1]):.4f}")

    # first cell's highest working frequency: FIN rising edges between rising edges of its MODOUT must
    # be 5 (two-cell chain, N = 5); the frequency of the last good interval before the first bad one
    fr = crossings(t, w["fin"], half, +1)
    qr = crossings(t, w["fq0"], half, +1)
    qr = qr[qr > 1e-9]
    fmax, tfail = np.nan, t[-1]
    for a, b in zip(qr[:-1], qr[1:]):
        k = np.sum((fr > a) & (fr <= b))
        if k != 5:
            tfail = a
            break
        fmax = 5 / (b - a)
    if tfail == t[-1] and len(qr) > 2 and t[-1] - qr[-1] > 2 * (qr[-1] - qr[-2]):
        tfail = qr[-1]                              # MODOUT stopped: the cell failed there
    print(f"fmax_first_ghz = {1e-9 * fmax:.3f}")
    print(f"fmax_at_chirp_end = {int(tfail == t[-1])}")
    # the bench's chirp chain must still swing the rails where the cell fails, or the figure is the bench's
    sel = (t > tfail - 3e-10) & (t < tfail)
    print(f"fmax_fin_swing_pct = {100 * (w['fin'][sel].max() - w['fin'][sel].min()) / vdd:.1f}")

    # the output buffer on the DCO: the second run
    ok = output_duty(folder, vdd)
    # the deck's wall time: from its netlist (written as the run starts) to the second run's waveforms
    if (folder / "run.sp").exists():
        print(f"div_wall_s = {(folder / 'div_duty.txt').stat().st_mtime - (folder / 'run.sp').stat().st_mtime:.0f}")
    if not ok:
        sys.exit(1)


def duty_of(t, v, level, ta, tb):
    """Mean period and high-time share of v over its whole periods (rising edge to rising edge) in
    [ta, tb], and the first and last period."""
    r = crossings(t, v, level, +1)
    f = crossings(t, v, level, -1)
    r = r[(r >= ta) & (r <= tb)]
    per = np.diff(r)
    highs = np.array([f[(f > a) & (f < b)][0] - a for a, b in zip(r[:-1], r[1:])])
    return np.mean(per), np.mean(highs / per), per[0], per[-1], r[0], r[-1]


def output_duty(folder, vdd):
    """CLKOUT's duty at the DCO's 6.5 and 4.0 GHz operating codes; False when the codes missed."""
    t, w = load(folder, "div_duty.txt", DUTY_COLS)
    half = vdd / 2
    ok = True
    for tag, (ftarget, ta, tb) in DUTY_WINDOWS.items():
        tper, duty, p0, p1, r0, r1 = duty_of(t, w["clkout"], half, ta, tb)
        _, duty_in, _, _, _, _ = duty_of(t, w["dcoc"], half, ta, tb)
        f = 1 / tper
        err = 100 * (f / ftarget - 1)
        print(f"op{tag}_f_ghz = {1e-9 * f:.4f}")
        print(f"op{tag}_f_err_pct = {err:.2f}")
        print(f"op{tag}_periods = {len(np.arange(r0, r1 - 0.5 * tper, tper))}")
        print(f"op{tag}_period_drift_pct = {100 * (p1 / p0 - 1):.3f}")
        print(f"outc_duty_op{tag}_pct = {100 * duty_in:.2f}")
        print(f"clkout_duty_op{tag}_pct = {100 * duty:.2f}")
        print(f"outbuf_duty_shift_op{tag}_pct = {100 * (duty - duty_in):.2f}")
        print(f"outbuf_mw_op{tag} = {1e3 * mean_power(t, w['iddo'], vdd, r0, r1):.4f}")
        if abs(err) > 100 * F_TOL:
            print(f"the {ftarget * 1e-9:.1f} GHz codes ran at {1e-9 * f:.4f} GHz, {err:+.2f} % off (more than "
                  f"{100 * F_TOL:.0f} %): not an operating point, so no duty is printed for it", file=sys.stderr)
            ok = False
        else:
            # the project's row output_duty judges every value printed under this name
            print(f"clkout_duty_pct = {100 * duty:.2f}")
    return ok


if __name__ == "__main__":
    main()
