"""Figures of bench "clkgate" (the output clock gate, design review R27) from the second run's waves.

The DCO runs at its 6.5 GHz codes until the code change, then at the top codes (7.7 GHz, or the corner's
top); EN (at the gate's pin, after its code buffer) toggles 32 times in the first part and 16 in the second.
A runt is a CLKOUT high or low time under 40 % of the DCO's period (at the 45 to 55 % duty that the output
must keep, a whole pulse is at least 45 % high and 45 % low; 40 % leaves a twentieth of a period for the
edges' own spread, and any clip by the gate of a tenth of a period or more is caught), or a swing that
crosses 20 % of the supply without reaching 80 % (or the reverse): a glitch too short to cross mid-rail.
A toggle fault: an enable whose first CLKOUT pulse does not come within MAX_LAT DCO cycles, a disable after
which CLKOUT does not stop within MAX_LAT cycles, or a missing pulse while enabled. The duty is taken over
every whole CLKOUT period of the enabled stretches (printed for each part under one name: the row judges
both). Any missing piece (too few EN toggles or DCO edges, no enabled stretch) fails the run.
"""
import os
import sys
from pathlib import Path

import numpy as np

COLS = ["dcoc", "en", "dcog", "clkout", "iddg", "q2", "enb"]
NTG = (32, 32)          # EN toggles in each part (the deck's ntg1, ntg2)
F_TARGET = (6.5e9, 7.7e9)
RUNT_FRAC = 0.40        # high or low time under this share of the DCO period: a runt
MAX_LAT = 5             # DCO cycles within which an enable or disable must take effect
F_TOL = 0.02


def crossings(t, v, level, edge):
    above = v > level
    idx = np.where(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if (edge > 0) != bool(above[i + 1]):
            continue
        out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def partial_swings(t, v, vdd):
    """Excursions past 20 % of the supply that turn back before 80 % (and the reverse)."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    state = 0 if v[0] < lo else (1 if v[0] > hi else -1)
    n, armed = 0, None
    for x in v:
        if x < lo:
            if armed == "up":
                n += 1                      # rose past 20 % and fell back without reaching 80 %
            armed, state = None, 0
        elif x > hi:
            if armed == "down":
                n += 1
            armed, state = None, 1
        else:
            if state == 0:
                armed = "up"
            elif state == 1:
                armed = "down"
    return n


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    raw = np.loadtxt(folder / "clkgate_waves.txt")
    t = raw[:, 0]
    w = {c: raw[:, 2 * k + 1] for k, c in enumerate(COLS)}
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(w["dcoc"])))
    half = vdd / 2
    en_r, en_f = crossings(t, w["en"], half, +1), crossings(t, w["en"], half, -1)
    toggles = np.sort(np.concatenate([en_r, en_f]))
    if len(toggles) != sum(NTG):
        sys.exit(f"clkgate: {len(toggles)} EN toggles at the gate's pin, {sum(NTG)} expected")
    parts = [toggles[:NTG[0]], toggles[NTG[0]:]]
    # the code change lies between the parts: each part's window runs from its first toggle to the next part
    t_change = 0.5 * (parts[0][-1] + parts[1][0])
    windows = [(parts[0][0] - 0.5e-9, t_change), (parts[1][0] - 0.3e-9, t[-1])]
    d_r = crossings(t, w["dcoc"], half, +1)
    c_r, c_f = crossings(t, w["clkout"], half, +1), crossings(t, w["clkout"], half, -1)
    runts = toggle_faults = 0
    ok = True
    for p, (tag, part, (ta, tb), ft) in enumerate(zip(("op65", "top"), parts, windows, F_TARGET)):
        dr = d_r[(d_r > ta) & (d_r < tb)]
        if len(dr) < 20:
            sys.exit(f"clkgate: {len(dr)} DCO edges in the {tag} part")
        tper = float(np.median(np.diff(dr)))
        f = 1 / tper
        print(f"{tag}_f_ghz = {1e-9 * f:.4f}")
        if p == 0 and abs(f / ft - 1) > F_TOL:
            print(f"the 6.5 GHz codes ran at {1e-9 * f:.4f} GHz: not an operating point", file=sys.stderr)
            ok = False
        # each toggle's phase against the DCO's last rising edge at OUTC, in % of the period
        rising = [True if k % 2 == 0 else False for k in range(len(part))]
        ph = np.array([((x - dr[dr < x][-1]) / tper) % 1.0 for x in part])
        for sense, name in ((True, "rise"), (False, "fall")):
            s = np.sort(ph[np.array(rising) == sense])
            gaps = np.diff(np.concatenate([s, [s[0] + 1]]))
            print(f"{tag}_en_{name}_phases = {len(s)}")
            print(f"{tag}_en_{name}_phase_gap_max_pct = {100 * gaps.max():.1f}")
        # CLKOUT's pulses in this part
        cr = c_r[(c_r > ta) & (c_r < tb)]
        cf = c_f[(c_f > ta) & (c_f < tb)]
        highs, lows = [], []
        for a in cr:
            nxt = cf[cf > a]
            if len(nxt):
                highs.append(nxt[0] - a)
        for a in cf:
            nxt = cr[cr > a]
            if len(nxt):
                lows.append(nxt[0] - a)
        highs, lows = np.array(highs), np.array(lows)
        sel = (t > ta) & (t < tb)
        partial = partial_swings(t[sel], w["clkout"][sel], vdd)
        n_runt = int(np.sum(highs < RUNT_FRAC * tper) + np.sum(lows < RUNT_FRAC * tper)) + partial
        runts += n_runt
        print(f"{tag}_pulses = {len(cr)}")
        print(f"{tag}_runts = {n_runt}")
        print(f"{tag}_partial_swings = {partial}")
        print(f"{tag}_high_min_pct = {100 * highs.min() / tper:.2f}")
        print(f"{tag}_low_min_pct = {100 * lows.min() / tper:.2f}")
        # each enable and disable; the enabled and disabled stretches for the gate's power
        lat_on, lat_off, on_win, off_win = [], [], [], []
        for k, x in enumerate(part):
            nxt = part[k + 1] if k + 1 < len(part) else tb
            if rising[k]:
                after = cr[(cr > x) & (cr < nxt)]
                if not len(after) or after[0] - x > MAX_LAT * tper:
                    toggle_faults += 1
                    continue
                lat_on.append((after[0] - x) / tper)
                on_win.append((after[0], nxt))
                # no missing pulse until the disable: rises one period apart
                gaps = np.diff(after)
                if len(gaps) and gaps.max() > 1.5 * tper:
                    toggle_faults += 1
            else:
                stops = cf[(cf > x) & (cf < nxt)]
                late = cr[(cr > x + MAX_LAT * tper) & (cr < nxt)]
                if len(late) or (len(stops) and stops[-1] - x > MAX_LAT * tper):
                    toggle_faults += 1
                    continue
                prev_rise = cr[cr < x]
                if len(stops):
                    lat_off.append((stops[-1] - x) / tper)
                    off_win.append((stops[-1], nxt))
                elif len(prev_rise) and len(cf[cf > prev_rise[-1]]) and cf[cf > prev_rise[-1]][0] < x:
                    lat_off.append(0.0)            # the last pulse ended before EN fell at the pin
                    off_win.append((x, nxt))
                else:
                    toggle_faults += 1
        # the duty over every whole CLKOUT period of the part (consecutive rises one period apart)
        periods, high_share = [], []
        for a, b in zip(cr[:-1], cr[1:]):
            fa = cf[(cf > a) & (cf < b)]
            if b - a < 1.5 * tper and len(fa):
                periods.append(b - a)
                high_share.append((fa[0] - a) / (b - a))
        if not periods:
            sys.exit(f"clkgate: no whole CLKOUT period while enabled in the {tag} part")
        duty = float(np.sum(np.array(high_share) * np.array(periods)) / np.sum(periods))
        print(f"{tag}_enable_latency_cycles_min = {min(lat_on):.2f}")
        print(f"{tag}_enable_latency_cycles_max = {max(lat_on):.2f}")
        print(f"{tag}_disable_latency_cycles_min = {min(lat_off):.2f}")
        print(f"{tag}_disable_latency_cycles_max = {max(lat_off):.2f}")
        print(f"{tag}_duty_periods = {len(periods)}")
        print(f"clkout_duty_{tag}_pct = {100 * duty:.2f}")
        print(f"clkout_duty_pct = {100 * duty:.2f}")
        if p == 0:
            # the gate's power at 6.5 GHz over whole DCO periods of every enabled stretch (first CLKOUT rise
            # after an enable to the disable) and of every disabled one (last CLKOUT fall to the next enable)
            def power(wins):
                energy = span = 0.0
                for a, b in wins:
                    s = dr[(dr >= a) & (dr <= b)]
                    if len(s) < 2:
                        continue
                    m = (t >= s[0]) & (t <= s[-1])
                    energy += -vdd * np.trapezoid(w["iddg"][m], t[m])
                    span += t[m][-1] - t[m][0]
                if span <= 0:
                    sys.exit("clkgate: no whole DCO period in the stretches for the gate's power")
                return energy / span
            print(f"gate_mw_enabled_op65 = {1e3 * power(on_win):.4f}")
            print(f"gate_mw_disabled_op65 = {1e3 * power(off_win):.4f}")
    print(f"runt_pulses = {runts}")
    print(f"toggle_faults = {toggle_faults}")
    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    main()
