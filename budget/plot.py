#!/usr/bin/env python3
"""Phase noise by source: the jitter budget's shaped terms at 6.5 GHz from one run folder.

    python3 budget/plot.py RUN_FOLDER OUT.png

Reads RUN_FOLDER/jitter_spectra.csv and jitter_budget.json (budget/jitter.py writes both in the model
bench's run folder) and draws L(f) of each term after the loop, their sum and the free-running DCO, titled
with the corner, the run and "estimate".
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = {"dco": "DCO (ISF and device noise) x |1-H|^2", "tdc": "TDC quantization x |H|^2",
         "pbank": "proportional bank quantization x |1-H|^2", "refdiv": "refbuf, TDC line, retime edges x |H|^2"}


def main(run, out):
    run = Path(run)
    meta = json.loads((run / "jitter_budget.json").read_text())
    data = np.loadtxt(run / "jitter_spectra.csv", delimiter=",")
    cols = (run / "jitter_spectra.csv").read_text().splitlines()[1].lstrip("# ").split(",")
    col = {c: data[:, k] for k, c in enumerate(cols)}
    f = col["f_hz"]
    figs = meta["figures"]
    root = Path(__file__).resolve().parent.parent
    folder = Path(meta["folder"])
    where = folder.relative_to(root) if folder.is_relative_to(root) else folder
    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=100)
    ax.semilogx(f, 10 * np.log10(col["dco_free"] / 2), "k:", lw=1, label="DCO free-running")
    for t, name in NAMES.items():
        ax.semilogx(f, 10 * np.log10(col[f"{t}_shaped"] / 2), lw=1.4,
                    label=f"{name}: {figs[f'rj_{t}_ps']:.3f} ps")
    ax.semilogx(f, 10 * np.log10(col["total"] / 2), "k", lw=2, label=f"sum: rj {figs['rj_ps']:.3f} ps")
    ax.set_xlabel("offset from 6.5 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, max(-60, 10 * np.log10(col["dco_free"].max() / 2) + 5))
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Phase noise by source at {meta['corner']}, 6.5 GHz: estimate (model from schematic ISF and "
                 f"device noise)\nrun {where}, loop G {meta['g']:.3f}, DCO L(1 MHz) "
                 f"{figs['dco_l_1mhz_dbc_hz']:.1f} dBc/Hz", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": "budget/plot.py (make jitter-plot)", "Source": str(run)})
    print(f"jitter-plot: {out} from {run}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
