#!/usr/bin/env python3
"""The jitter budget at one corner: random jitter at 6.5 GHz, 10 kHz to 100 MHz, an estimate.

Terms (architecture section 3, Jitter; the IP's own sources, an ideal reference), each the output's phase
noise S_phi(f) shaped by the calibrated closed loop at N = 26 (budget/spectra.py: the sampled loop with
the half-period latency, loop gain G from the model's calibration at the corner, b / a = 1/80 as
rtl/cal.sv sets it) and integrated over the band:
  dco     the free-running DCO [HL]: the ISF from charge kicks in one transient, against the same deck
          unkicked (budget/isf.py), and the ring's device noise over its cycle (budget/devnoise.py),
          white and flicker, times |1 - H|^2;
  tdc     the TDC's quantization, D^2 / 12 a reference cycle (D the fit's step), times |H|^2;
  pbank   the proportional bank's quantization, its step kp at the operating code (the fit's), held a
          reference period (sinc^2), times |1 - H|^2;
  refdiv  the reference and feedback paths' edge noise (budget/edges.py: the reference buffer and the
          TDC line to the lock tap, the DCO's tap, the retime flop and the flops' clock; the divider's
          own cells only set DIV, which the retime flop samples, so their noise does not reach DIVR's
          edge), times |H|^2.
rj_ps is their root sum of squares. Every figure is an estimate (a model built from schematic
sensitivities and device noise at the corner), never the jitter of a noiseless run.

Called by benches/model.py at every corner (after the fit, with the model's calibrated G), or by hand:
    python3 budget/jitter.py --corner tt --params tests/cases/model_params_tt.txt [--g 0.10] [--out DIR]
"""
import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import devnoise  # noqa: E402
import edges  # noqa: E402
import isf  # noqa: E402
import spectra  # noqa: E402
from spicerun import ROOT, Corner, SimError, read_raw  # noqa: E402

F_REF = 250e6
N = 26
F0 = N * F_REF                 # the output the budget is stated at (6.5 GHz)
ZERO_RATIO = 1 / 80            # b / a after calibration (rtl/cal.sv: b = a G / 8 with G = 0.10)
TERMS = ("dco", "tdc", "pbank", "refdiv")
LABEL = "estimate (model, from schematic sensitivities and device noise)"


def latency_share(p):
    """alpha: the share of DIVR's cycle before REFB's edge (as benches/model.py's loop equation check):
    DIVR at t_REF - lock offset, REFB at t_REF - t_refbuf + T / 2 + t_refb."""
    return (2000.0 - p["t_refbuf_ps"] + p.get("t_refb_ps", p["t_refbuf_ps"]) + p["tdc_lock_offset_ps"]) / 4000.0


def read_all_params(path):
    """A model parameter file as {key: float}: the keys the model reads and the fit's further figures
    (the comment lines "#   key = value"); values that are not one number are left out."""
    out = {}
    for line in Path(path).read_text().splitlines():
        s = line.lstrip("#").strip()
        if "=" not in s:
            continue
        key, value = (x.strip() for x in s.split("=", 1))
        if key.isidentifier():
            try:
                out[key] = float(value)
            except ValueError:
                pass
    return out


def simulate(corner, p, log=print):
    """The budget's decks at CORNER (a spicerun.Corner) with the fitted block parameters P ({key: float}):
    the kicked transient, then the ring's .noise at its bias points beside the paths' edges (two ngspice
    runs at most at once). Returns what assemble() needs."""
    band, i = int(p["band_n26"]), int(p["i_n26"])
    # the kicks are planned on the fit's frequency at these codes (the loop's 6.5 GHz where it has none)
    f_plan = p.get("f_op_ghz_n26", F0 / 1e9) * 1e9
    out = {"isf": isf.run(corner, band, i, f_plan)}        # the kicked run and its reference, side by side
    k = out["isf"]
    w0 = read_raw(k["raw_ref"])
    pts = devnoise.bias_points(w0, k["dco"], w0["time"][-1], corner.vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {"noise": pool.submit(devnoise.run, corner, band, i, pts),
                "edges": pool.submit(edges.run, corner, p)}
        for name, job in jobs.items():
            out[name] = job.result()
    k, nz, ed = out["isf"], out["noise"], out["edges"]
    log(f"ISF: {isf.KICKS} kicks of {isf.Q_KICK * 1e15:.3g} fC ({100 * isf.Q_KICK / k['q_max']:.2f} % of q_max) "
        f"at band {band}, I {i}, P 15: ring at {k['f0'] / 1e9:.4f} GHz, q_max {k['q_max'] * 1e15:.1f} fC "
        f"(node {k['c_node'] * 1e15:.0f} fF, swing {k['swing']:.3f} V), largest shift {k['shift_max_ps']:.3f} ps; "
        f"{k['edges']} crossings against the unkicked run: {k['pre_kick_lag_ps'] * 1e3:+.2f} fs before the "
        f"first kick, {k['window_spread_ps'] * 1e3:.2f} fs the largest spread within a window; "
        f"{k['tmax_s'] * 1e12:.3f} ps largest step ({isf.STEPS_A_CYCLE} a cycle); runs {k['wall_s']:.0f} s and "
        f"{k['wall_ref_s']:.0f} s (unkicked)")
    log("ISF: Gamma_rms {:.3f}, Gamma_dc {:+.3f} (all nodes' kicks, each in its node's own cycle); by node: {}"
        .format(k["gamma_rms"], k["gamma_dc"], ", ".join(
            f"{n.upper()} rms {k[f'gamma_rms_{n}']:.3f} dc {k[f'gamma_dc_{n}']:+.3f}" for n in isf.NODES)))
    log("ISF: x (rad):Gamma  " + "  ".join(f"{x:.2f}:{gm:+.3f}" for x, gm in sorted(zip(k["x"], k["gamma"]))))
    top = sorted(nz["k_flicker"].items(), key=lambda kv: -np.mean(kv[1]))[:4]
    log(f"device noise: NA's short-circuit noise at {len(nz['x'])} bias points, {nz['devices']} devices: white "
        f"{np.min(nz['s_white_total']):.3g} to {np.max(nz['s_white_total']):.3g} A^2/Hz ({len(nz['shared'])} "
        f"rail devices shared by the nodes); largest flicker (mean K over the "
        "cycle): " + ", ".join(f"{d} {np.mean(v):.3g} A^2" for d, v in top) + f"; run {nz['wall_s']:.0f} s")
    for line in ed["log"]:
        log(f"edges: {line}")
    return out


def assemble(corner, p, g, sims, log=print):
    """The terms from the decks' results SIMS, shaped by the closed loop at the calibrated loop gain G;
    returns the figures {name: float} and writes jitter_spectra.csv and jitter_budget.json in the corner's
    folder."""
    k, nz, ed = sims["isf"], sims["noise"], sims["edges"]
    f = spectra.offset_grid()
    free, c_w, c_f = spectra.oscillator_phase_noise(f, k["x"], k["gamma"], k["q_max"], nz["x"], nz["s_white"],
                                                    nz["k_flicker"], nodes=3, shared=nz["shared"])
    alpha = latency_share(p)
    h = spectra.closed_loop(f, g, alpha, ZERO_RATIO, F_REF)
    fb = spectra.offset_grid(1e5, 1e8, 2000)
    bw, pk = spectra.bandwidth(fb, spectra.closed_loop(fb, g, alpha, ZERO_RATIO, F_REF))
    hp = np.abs(1 - h) ** 2
    lp = np.abs(h) ** 2
    step, kp = p["tdc_step_ps"] * 1e-12, p["kp_mhz_n26"] * 1e6
    raw = {"dco": free,
           "tdc": spectra.tdc_quantization(f, step, F_REF, F0),
           "pbank": spectra.pbank_quantization(f, kp, F_REF),
           "refdiv": spectra.edge_jitter(f, ed["sigma_t"], F_REF, F0, ed["k_t"])}
    shaped = {"dco": raw["dco"] * hp, "tdc": raw["tdc"] * lp, "pbank": raw["pbank"] * hp,
              "refdiv": raw["refdiv"] * lp}
    total = sum(shaped.values())
    rj = {t: spectra.rms_jitter(f, shaped[t], F0) for t in TERMS}
    rj_all = float(np.sqrt(sum(v ** 2 for v in rj.values())))
    l1m = float(spectra.l_dbc(c_w / 1e6 ** 2 + c_f / 1e6 ** 3))
    corner_mhz = c_f / c_w / 1e6 if c_w > 0 else float("inf")
    log(f"DCO free-running: L(1 MHz) {l1m:.2f} dBc/Hz, 1/f^3 corner {corner_mhz:.3f} MHz "
        f"(white {10 * np.log10(c_w / 2 / 1e12):.2f} dBc/Hz at 1 MHz alone)")
    log(f"loop: G {g:.4f} (calibrated), b/a {ZERO_RATIO:.4f}, alpha {alpha:.4f}: -3 dB {bw / 1e6:.3f} MHz, "
        f"peaking {pk:.3f} dB (the sampled loop's equation at N = {N})")
    log(f"terms at {F0 / 1e9:.1f} GHz, {spectra.F_LO / 1e3:.0f} kHz to {spectra.F_HI / 1e6:.0f} MHz, {LABEL}: "
        + ", ".join(f"{t} {rj[t] * 1e12:.3f} ps" for t in TERMS) + f"; root sum of squares {rj_all * 1e12:.3f} ps")
    figs = {"rj_dco_ps": rj["dco"] * 1e12, "rj_tdc_ps": rj["tdc"] * 1e12, "rj_pbank_ps": rj["pbank"] * 1e12,
            "rj_refdiv_ps": rj["refdiv"] * 1e12, "rj_ps": rj_all * 1e12,
            "dco_l_1mhz_dbc_hz": l1m, "dco_flicker_corner_mhz": corner_mhz,
            "isf_gamma_rms": k["gamma_rms"], "isf_gamma_dc": k["gamma_dc"], "isf_q_max_fc": k["q_max"] * 1e15,
            "refdiv_sigma_fs": ed["sigma_t"] * 1e15, "jitter_loop_bw_mhz": bw / 1e6}
    walls = {"isf_kicks": k["wall_s"], "isf_kicks_ref": k["wall_ref_s"], "ring_noise": nz["wall_s"],
             "edge_noise": ed["wall_s"]}
    figs["jitter_decks_cpu_s"] = sum(walls.values())
    # the spectra (generated data in the run folder, for the plot; never committed)
    cols = ["f_hz", "dco_free"] + [f"{t}_shaped" for t in TERMS] + ["total"]
    data = np.column_stack([f, free] + [shaped[t] for t in TERMS] + [total])
    np.savetxt(corner.folder / "jitter_spectra.csv", data, delimiter=",", header=",".join(cols),
               comments="# S_phi in rad^2/Hz, single-sided; generated by budget/jitter.py\n# ")
    meta = {"corner": corner.name, "folder": str(corner.folder), "figures": figs, "walls_s": walls,
            "g": g, "alpha": alpha, "band": int(p["band_n26"]), "i": int(p["i_n26"]), "label": LABEL,
            "made_by": "budget/jitter.py"}
    (corner.folder / "jitter_budget.json").write_text(json.dumps(meta, indent=1) + "\n")
    return figs


def run(corner, p, g, log=print):
    """simulate() then assemble(): the figures at CORNER with parameters P and loop gain G."""
    return assemble(corner, p, g, simulate(corner, p, log), log)


def print_figures(figs, out=print):
    """The figures as the benches print them ("name = number"), each line after a label line."""
    out(f"jitter budget: every figure below is an {LABEL}; never the jitter of a noiseless run")
    for name, v in figs.items():
        out(f"{name} = {v:.4f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--params", required=True, help="a model parameter file (benches/model_fit.py's)")
    ap.add_argument("--g", type=float, default=0.10, help="the calibrated loop gain (default the design's 0.10)")
    ap.add_argument("--out", help="run folder (default build/budget/<corner>)")
    args = ap.parse_args()
    corner = Corner(args.corner, args.out or ROOT / "build/budget" / args.corner)
    try:
        figs = run(corner, read_all_params(args.params), args.g, log=lambda s: print(f"budget: {s}"))
    except SimError as err:
        print(f"budget: FAILED at {corner.name}: {err}", file=sys.stderr)
        return 1
    print(f"budget: run folder {corner.folder}; block parameters from {args.params}; G = {args.g} (by hand)")
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
