#!/usr/bin/env python3
"""Post script of bench "dco": frequencies of every band and phase, then the DCO's figures.

Reads dco_wave.txt (time, the ring nodes NA, NB, NC, i(vdco), OUTC) that benches/dco.sp writes, and the
phase timing from the deck's `.param` lines. Then the second run (design review R16): dco_op.txt (time and
the ring nodes) at the codes where the loop sits for 6.5 and 4.0 GHz, which the deck's control section
found in the sweep and printed in the run's log (op65_band_run, op65_i_run, ...): kp and ki there, and the
supply pushing there (design review R17: the DCO's supply stepped by +-dvp at the same codes, MHz per mV).
Each phase's frequency comes from the rising mid-swing
crossings of the three ring nodes after a settling time (the codes pass a code buffer; a band step also
moves the rails). The three stages are identical, so the nodes rise a third of a period apart whatever
the rise and fall delays: merged, their crossings give three edges a period. Prints `name = number`
lines and writes dco_bands.csv (one row per band) next to the waveform for benches/plot_dco.py.
First it checks that the deck's code buffers have the sizes spice/adpll.sp gives each bit (design review
R20) and stops where one differs; last it prints how long the largest buffer input of each bank takes to
settle after its source's edge (dco_codein.txt: 1 kohm into the buffer's input fins).
"""
import os
import re
import sys

import numpy as np

F_TARGET = 6.5e9
SETTLE_A = 0.45e-9   # after a band step (codebuf edge into the largest gates, rails)
SETTLE = 0.30e-9     # after an integral or proportional step
SETTLE_MIN = 0.15e-9  # the least: the code buffer's delay and one stage of the ring
T_LEAD = 1.0e-9      # f_min's window opens this long before the codes start (the ring has left its
                     # metastable start by 3 ns at ss, and its first periods run fast)


def spice_num(text):
    m = re.fullmatch(r'([-+0-9.eE]+)([a-zA-Z]*)', text.strip())
    scale = {'': 1, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}
    return float(m.group(1)) * scale[m.group(2).lower()]


def deck_params(path):
    """Plain numeric .param values of the deck (t0, ta, tp)."""
    par = {}
    for line in open(path):
        if line.lower().startswith('.param'):
            for name, val in re.findall(r'(\w+)=([-+0-9.eE]+[a-zA-Z]*)(?=\s|$)', line):
                try:
                    par[name] = spice_num(val)
                except (KeyError, AttributeError):
                    pass
    return par


CODEBUF_DEFAULT = {'fi': 2.0, 'fo': 12.0, 'pu': 1.0}   # cell codebuf's own .param line
CODEIN_TOL = 0.01    # an input has settled within 1 % of the supply of its final level


def codebuf_sizes(path, prefix):
    """{bit: {fi, fo, pu}} of the code buffers (bits b0..b5, i0..i6, p0..p4) of a netlist whose buffer
    instances are named PREFIX + bit (xcb_b0 in spice/adpll.sp, XCB0 .. XCI0 .. XCP0 in the bench)."""
    out = {}
    for line in open(path):
        word = line.split()
        if not word or 'codebuf' not in word:
            continue
        m = re.fullmatch(prefix, word[0], re.I)
        if not m:
            continue
        size = dict(CODEBUF_DEFAULT)
        for w in word[word.index('codebuf') + 1:]:
            k, _, v = w.partition('=')
            size[k.lower()] = float(v)
        out[(m.group(1) + m.group(2)).lower()] = size
    return out


def check_codebufs(deck):
    """Stop unless every code buffer of the deck has the size spice/adpll.sp gives its bit."""
    top = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'spice', 'adpll.sp')
    if not os.path.exists(top):
        top = os.path.join('spice', 'adpll.sp')
    want = codebuf_sizes(top, r'xcb_([bip])(\d)')
    have = codebuf_sizes(deck, r'xc([bip])(\d)')
    bits = [f'b{k}' for k in range(6)] + [f'i{k}' for k in range(7)] + [f'p{k}' for k in range(5)]
    bad = [f'{b}: bench {have.get(b)}, spice/adpll.sp {want.get(b)}' for b in bits
           if b not in have or b not in want or have[b] != want[b]]
    if bad:
        raise SystemExit('dco_post: code buffer sizes differ from spice/adpll.sp (design review R20): '
                         + '; '.join(bad))


def codein_settle(run, par, vdd):
    """Worst time from a code source's edge until the buffer input it drives stays within CODEIN_TOL of
    its final level, for the largest input of each bank (B5, I6, P4), over the sweep's edges (dco.sp:
    B5 rises at band 32; I6 rises at phase B and falls at the next band step; P4 rises at phase C and
    falls at phase D)."""
    path = os.path.join(run, 'dco_codein.txt')
    if not os.path.exists(path):
        path = 'dco_codein.txt'
    d = np.loadtxt(path, skiprows=1)
    t = d[:, 0]
    t0, ta, tp = par['t0'], par['ta'], par['tp']
    tb = ta + 3 * tp
    ks = range(64)
    edges = {'b5': [(t0 + 32 * tb, 1)],
             'i6': sorted([(t0 + ta + k * tb, 1) for k in ks] + [(t0 + (k + 1) * tb, 0) for k in ks[:-1]]),
             'p4': sorted([(t0 + ta + tp + k * tb, 1) for k in ks] + [(t0 + ta + 2 * tp + k * tb, 0)
                                                                       for k in ks])}
    worst = {}
    for col, bit in enumerate(('b5', 'i6', 'p4'), start=1):
        v = d[:, col]
        w = 0.0
        for (te, hi), nxt in zip(edges[bit], [e[0] for e in edges[bit][1:]] + [t[-1]]):
            m = (t >= te) & (t <= min(nxt, te + tp))
            off = np.abs(v[m] - hi * vdd) >= CODEIN_TOL * vdd
            tm = t[m]
            if off[-1]:
                w = float('inf')
                break
            last = np.nonzero(off)[0]
            w = max(w, (tm[last[-1] + 1] - te) if len(last) else 0.0)
        worst[bit] = w
    return worst


def crossings(t, v, th, rising=True):
    if rising:
        idx = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    else:
        idx = np.where((v[:-1] > th) & (v[1:] <= th))[0]
    return t[idx] + (th - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def freq(edges, t1, t2, t_min):
    """Mean frequency between t1 and t2 from the merged rising crossings of the three ring nodes
    (three a period). Where a slow band leaves less than a third of a period after the settling time,
    the window opens earlier, down to t_min (the phase start plus the code buffer's delay)."""
    for start in (t1, (t1 + t_min) / 2, t_min):
        c = edges[(edges >= start) & (edges <= t2)]
        if len(c) >= 4:      # whole periods where there are enough edges
            n = 3 * ((len(c) - 1) // 3)
            return n / 3 / (c[n] - c[0])
        if len(c) >= 2:
            return (len(c) - 1) / 3 / (c[-1] - c[0])
    return float('nan')


def main():
    run = os.environ.get('SIGNOFF_DIR', '.')
    wave = os.path.join(run, 'dco_wave.txt')
    if not os.path.exists(wave):
        wave = 'dco_wave.txt'
    deck = os.path.join(run, 'run.sp')
    if not os.path.exists(deck):
        deck = 'benches/dco.sp'
    check_codebufs(deck)
    par = deck_params(deck)
    t0, ta, tp = par['t0'], par['ta'], par['tp']
    tb = ta + 3 * tp
    vdd = float(os.environ.get('SIGNOFF_VDD', '0.7'))
    d = np.loadtxt(wave, skiprows=1)
    t, i = d[:, 0], d[:, 4]
    th = vdd / 2
    edges = np.sort(np.concatenate([crossings(t, d[:, k], th) for k in (1, 2, 3)]))

    rows = []  # band, fA (I=0,P=0), fB (I=127,P=0), fC (I=127,P=30), fD (I=64,P=0), p_D (W)
    for b in range(64):
        s = t0 + b * tb
        starts = [s, s + ta, s + ta + tp, s + ta + 2 * tp]
        ends = [s + ta, s + ta + tp, s + ta + 2 * tp, s + tb]
        settles = [SETTLE_A, SETTLE, SETTLE, SETTLE]
        if b == 0:
            starts[0] = t0 - T_LEAD  # every bank is slowest from the start on: a longer window
        f = [freq(edges, a + w, e, a + SETTLE_MIN) for a, e, w in zip(starts, ends, settles)]
        m = (t >= starts[3] + SETTLE) & (t <= ends[3])
        p = -np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * vdd if m.sum() > 2 else float('nan')
        rows.append([b] + f + [p])
    rows = np.array(rows)
    np.savetxt(os.path.join(run, 'dco_bands.csv'), rows, delimiter=',',
               header='band,f_i0_p0_hz,f_i127_p0_hz,f_i127_p30_hz,f_i64_p0_hz,p_i64_w', comments='')

    fA, fB, fC, fD, pD = rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4], rows[:, 5]
    f_min = fA[0]
    f_max = fC[63]
    # overlap of adjacent bands, as a share of the narrower band's span (I = 0 to 127)
    span = fB - fA
    ov = [(fB[b] - fA[b + 1]) / min(span[b], span[b + 1]) * 100 for b in range(63)]
    worst = int(np.nanargmin(ov)) if not np.all(np.isnan(ov)) else 0
    # the band nearest 6.5 GHz: 6.5 GHz inside its span, the integral code nearest mid-scale
    best, i65, b65 = None, float('nan'), -1
    for b in range(64):
        if not (fA[b] <= F_TARGET <= fB[b]):
            continue
        # integral code at 6.5 GHz, piecewise linear through I = 0, 64, 127
        if F_TARGET <= fD[b]:
            ic = 64 * (F_TARGET - fA[b]) / (fD[b] - fA[b])
        else:
            ic = 64 + 63 * (F_TARGET - fD[b]) / (fB[b] - fD[b])
        if best is None or abs(ic - 63.5) < best:
            best, i65, b65 = abs(ic - 63.5), ic, b
    if b65 >= 0:
        ki = (fB[b65] - fA[b65]) / 127
        kp = (fC[b65] - fB[b65]) / 30
        p65 = pD[b65]
    else:
        ki = kp = p65 = float('nan')
    # band step and integral span as shares of frequency, worst over bands
    step_pct = (fA[1:] / fA[:-1] - 1) * 100
    ratio = span[:-1] / (fA[1:] - fA[:-1])
    kp_all = (fC - fB) / 30

    print(f'f_min_ghz = {f_min / 1e9:.4f}')
    print(f'f_max_ghz = {f_max / 1e9:.4f}')
    print(f'overlap_pct = {np.nanmin(ov):.2f}')
    print(f'overlap_worst_band = {worst}')
    print(f'band_65 = {b65}')
    print(f'i_65 = {i65:.1f}')
    print(f'kp_mhz = {kp / 1e6:.4f}')
    print(f'ki_mhz = {ki / 1e6:.4f}')
    print(f'p_65_mw = {p65 * 1e3:.3f}')
    print(f'band_step_max_pct = {np.nanmax(step_pct):.3f}')
    print(f'band_step_min_pct = {np.nanmin(step_pct):.3f}')
    print(f'ispan_over_step_min = {np.nanmin(ratio):.3f}')
    print(f'kp_max_mhz = {np.nanmax(kp_all[fC <= 6.7e9]) / 1e6 if np.any(fC <= 6.7e9) else float("nan"):.4f}')
    print(f'bands_measured = {int(np.sum(np.isfinite(rows[:, 1:5]).all(axis=1)))}')
    op_steps(run, par, th)
    settle = codein_settle(run, par, vdd)
    for bit, w in settle.items():
        print(f'codein_settle_{bit}_ps = {w * 1e12:.1f}')
    print(f'codein_settle_ps = {max(settle.values()) * 1e12:.1f}')
    return 0


def op_steps(run, par, th):
    """Design review R16: kp and ki at the codes where the loop sits for 6.5 and 4.0 GHz (the deck's second
    run). Phases of each target (dco.sp): op (I, P = 15), P = 0, P = 30, I + 8, I - 8, at its band; the
    6.5 GHz set first, from the ring's start, then the 4.0 GHz set after the band step."""
    log = os.path.join(run, 'run.log')
    if not os.path.exists(log):
        log = 'run.log'
    codes = {k: float(v) for k, v in re.findall(r'^(op\d\d_\w+) = ([-+0-9.eE]+)', open(log).read(), re.M)}
    need = [f'op{t}_{k}' for t in (65, 40) for k in ('found', 'band_run', 'i_run', 'i_sweep')]
    missing = [k for k in need if k not in codes]
    if missing:
        raise SystemExit(f'dco_post: the run log gives no {", ".join(missing)}')
    d = np.loadtxt(os.path.join(run, 'dco_op.txt') if os.path.exists(os.path.join(run, 'dco_op.txt'))
                   else 'dco_op.txt', skiprows=1)
    t = d[:, 0]
    edges = np.sort(np.concatenate([crossings(t, d[:, k], th) for k in (1, 2, 3)]))
    ost, osw, obw, ow65, ow40 = (par[k] for k in ('ost', 'osw', 'obw', 'ow65', 'ow40'))
    dvp, osv = par['dvp'], par['osv']
    # the second run's phases (dco.sp): 6.5 GHz op from the start, +dvp at qv1, -dvp at qv2, then P = 0 at
    # q1, P = 30, I + 8, I - 8; 4.0 GHz op at q5 (the band step), +dvp at qv3, -dvp at qv4, then P = 0 at
    # q6, P = 30, I + 8, I - 8
    qv1 = ost
    qv2 = qv1 + osv + ow65
    q = {1: qv2 + osv + ow65}
    for j in (2, 3, 4, 5):
        q[j] = q[j - 1] + osw + ow65
    qv3 = q[5] + obw + ow40
    qv4 = qv3 + osv + ow40
    q[6] = qv4 + osv + ow40
    for j in (7, 8, 9):
        q[j] = q[j - 1] + osw + ow40
    wins = [(ost - ow65, ost)]
    for j in range(1, 10):
        settle, win = (obw if j == 5 else osw), (ow65 if j <= 4 else ow40)
        wins.append((q[j] + settle, q[j] + settle + win))
    f = [freq(edges, a, b, a) for a, b in wins]
    f_push = {'65': [freq(edges, x + osv, x + osv + ow65, x + osv) for x in (qv1, qv2)],
              '40': [freq(edges, x + osv, x + osv + ow40, x + osv) for x in (qv3, qv4)]}
    rows = []
    for tag, f_t, base in (('65', 6.5e9, 0), ('40', 4.0e9, 5)):
        found = codes[f'op{tag}_found'] >= 0
        band, icode = int(codes[f'op{tag}_band_run']), int(codes[f'op{tag}_i_run'])
        fo, fp0, fp30, fi_up, fi_dn = f[base:base + 5]
        kp = (fp30 - fp0) / 30 if found else float('nan')
        ki = (fi_up - fi_dn) / 16 if found else float('nan')
        print(f'op{tag}_band = {band if found else -1}')
        print(f'op{tag}_i = {icode if found else -1}')
        print(f'op{tag}_f_ghz = {fo / 1e9 if found else float("nan"):.5f}')
        print(f'kp_op{tag}_mhz = {kp / 1e6:.4f}')
        print(f'ki_op{tag}_mhz = {ki / 1e6:.4f}')
        print(f'ki_kp_op{tag} = {ki / kp:.3f}')
        # the integrator's share at the loop's P = 15: P codes from the target (the loop adds them)
        print(f'op{tag}_s_codes = {(f_t - fo) / kp:.2f}')
        # supply pushing at the operating codes (design review R17): the DCO supply +dvp and -dvp
        fup, fdn = f_push[tag]
        push = (fup - fdn) / (2 * dvp * 1e3) if found else float('nan')
        print(f'op{tag}_f_up_ghz = {fup / 1e9 if found else float("nan"):.5f}')
        print(f'op{tag}_f_dn_ghz = {fdn / 1e9 if found else float("nan"):.5f}')
        print(f'push_mhz_per_mv_op{tag} = {push / 1e6:.3f}')
        print(f'push_pct_per_v_op{tag} = {push * 1e3 / fo * 100 if found else float("nan"):.2f}')
        rows.append([f_t, band if found else -1, icode if found else -1, fo if found else float('nan'), kp, ki])
    np.savetxt(os.path.join(run, 'dco_op.csv'), np.array(rows), delimiter=',',
               header='target_hz,band,i,f_p15_hz,kp_hz,ki_hz', comments='')


if __name__ == '__main__':
    sys.exit(main())
