#!/usr/bin/env python3
"""Draws a loop run's error, P and I codes against reference cycles, from the loop.json a run of
benches/loop.py left in its folder. Usage: plot_loop.py RUN_FOLDER OUT.png TITLE"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    folder, out, title = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    run = json.loads((folder / "loop.json").read_text())
    n = range(len(run["e"]))
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    axes[0].step(n, run["e"], where="post", color="C0")
    axes[0].axhspan(-2, 2, color="C2", alpha=0.15, label="|e| <= 2")
    axes[0].set_ylabel("error e (TDC LSB)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].step(n, run["p"], where="post", color="C1")
    axes[1].axhline(0, color="grey", lw=0.5)
    axes[1].axhline(30, color="grey", lw=0.5)
    axes[1].set_ylabel("P code")
    axes[2].step(n, run["i"], where="post", color="C3")
    axes[2].set_ylabel("I code")
    axes[2].set_xlabel("reference cycles after loop closure")
    if run.get("settle_cycle"):
        for ax in axes:
            ax.axvline(run["settle_cycle"], color="k", ls=":", lw=0.8)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
