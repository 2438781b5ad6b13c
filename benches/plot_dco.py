#!/usr/bin/env python3
"""Tuning curve of the DCO: frequency against band at I = 0, 64 and 127 (P = 0), from a run of bench "dco".

    python3 benches/plot_dco.py [RUN_DIR] [OUT.png] [TITLE]

RUN_DIR holds dco_bands.csv, which benches/dco_post.py writes (default: the tt run of
`signoff sim signoff/adpll.toml dco --corner tt`), and dco_op.csv, the codes where the loop sits for 6.5
and 4.0 GHz with kp and ki there (design review R16), marked on the curves when present.
"""
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else 'build/signoff/adpll.sim.dco/spec/dco/tt'
    out = sys.argv[2] if len(sys.argv) > 2 else 'docs/dco_tuning_tt.png'
    title = sys.argv[3] if len(sys.argv) > 3 else 'DCO tuning at tt (schematic, bench dco)'
    d = np.loadtxt(os.path.join(run, 'dco_bands.csv'), delimiter=',', skiprows=1)
    band = d[:, 0]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for col, lab, st in ((1, 'I = 0', 'o-'), (4, 'I = 64', 's-'), (2, 'I = 127', '^-')):
        ax.semilogy(band, d[:, col] / 1e9, st, ms=2.5, lw=1, label=lab)
    for f, txt, dy in ((3.8, '3.8 GHz (row: f_min at most)', 1.01), (6.5, '6.5 GHz', 0.955),
                       (6.7, '6.7 GHz (row: f_max at least)', 1.01)):
        ax.axhline(f, color='0.6', lw=0.6, ls='--')
        ax.text(1, f * dy, txt, fontsize=7, color="0.4")
    op = os.path.join(run, 'dco_op.csv')
    if os.path.exists(op):
        for f_t, b, i, f15, kp, ki in np.atleast_2d(np.loadtxt(op, delimiter=',', skiprows=1)):
            if b < 0:
                continue
            ax.plot([b], [f15 / 1e9], 'k*', ms=7)
            ax.annotate(f'{f_t / 1e9:.1f} GHz: band {b:.0f}, I {i:.0f}, P 15\nkp {kp / 1e6:.2f}, ki {ki / 1e6:.2f} MHz',
                        (b, f15 / 1e9), textcoords='offset points', xytext=(-110, 8), fontsize=6.5)
    ax.set_xlabel('band code B')
    ax.set_ylabel('frequency (GHz)')
    ax.set_xlim(0, 63)
    ax.set_yticks([2, 3, 4, 5, 6, 8, 10, 12])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.grid(True, which='both', lw=0.3)
    ax.legend(fontsize=8, title='P = 0', title_fontsize=8, loc='lower right')
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f'wrote {out} from {run}')


if __name__ == '__main__':
    main()
