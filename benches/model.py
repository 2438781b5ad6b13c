#!/usr/bin/env python3
"""Bench `model`: the loop's real-number model, fitted at the corner, around the shipped logic.

At the corner it is run at, it
 1. fits the block models to short transistor block decks (benches/model_fit.py: the DCO's 64 bands and its
    steps at the codes for N = 16 and 26, the TDC's step, range and lock point, the refbuf and divider
    delays, the DCO's duty and tempco) and writes the parameter file (model/model_pkg.sv) in its folder;
 2. builds the model (`make model`: model/*.sv around rtl/adpll_logic.sv in Verilator) or finds it built;
 3. runs the model's cases (build/model/Vadpll_model, model/model_drv.sv), two at a time:
    - cold starts from reset with EN = 1 at N = 16 and 26, each from eight start phases of REF across its
      period (second review, case 3): band search, acquisition, calibration, lock;
    - at N = 16 and 26, the cold start and then the closed loop's response to REF phase modulation by sines
      of 4 TDC steps (0.5 to 15 MHz), with a white REF jitter of 1 TDC step rms as dither; the DIVR and REF
      phases are fitted by least squares at each frequency;
    - at N = 16 and 26, the cold start held 8 us in lock (a hand-over, if one comes, within it), for CLKOUT
      behind the model's clock gate (design review R27); every run watches CLKOUT from time 0;
    - at N = 16 and 26, the same and then a relock: REF's phase stepped by 1 ns (a quarter period) in lock,
      the loop losing lock and finding it again (design review R27, "again at every relock");
 4. runs the jitter budget (budget/jitter.py) beside the model runs: the DCO's impulse sensitivity from charge
    kicks in one transient of the transistor DCO at the fitted 6.5 GHz codes, the ring's device noise from
    .noise at its cycle's bias points, the reference and feedback paths' edges from .noise in their
    transitions; shaped by the closed loop at the gain the model's calibration set at N = 26 (run resp_n26);
and prints, each as "name = number":
  bw_n16_mhz, bw_n26_mhz      -3 dB bandwidth of DIVR's phase against REF's, after the model's calibration
  peak_n16_db, peak_n26_db    its peaking
  coldstart_us                worst of N = 16 and 26 and the eight start phases: from the REFB edge that
                              writes CTRL = EN to the first of 16 consecutive updates with |e| <= 2 in
                              TRACK (CAL = 0); a start that never gets there prints the run's simulated
                              length (12 us)
  gain_err_n16_pct, gain_err_n26_pct   the calibrated loop gain G = a N dT_P / D (a the gain in use, dT_P
                              and D the model's own) against G = 0.10, the worst over the runs at that N
                              that settled (design review R12); -100 when none did
  rj_ps                       random jitter at 6.5 GHz, 10 kHz to 100 MHz: an estimate (model, from schematic
                              sensitivities and device noise), the root sum of squares of rj_dco_ps,
                              rj_tdc_ps, rj_pbank_ps and rj_refdiv_ps (each term after the loop), with
                              dco_l_1mhz_dbc_hz and dco_flicker_corner_mhz (the free-running DCO), the ISF's
                              isf_gamma_rms, isf_gamma_dc, isf_q_max_fc, refdiv_sigma_fs (one comparison's
                              edge noise), jitter_loop_bw_mhz and jitter_decks_cpu_s
  clkout_fmax_ratio           CLKOUT's highest frequency over N f_ref (design review R27): from CLKOUT's own
                              rising edge to rising edge over every period it carries, in every model run of
                              the bench at that N from time 0 (reset, band search and on) but the relock
                              runs, the worst of N = 16 and 26 (clkout_fmax_ratio_n16, _n26 and
                              clkout_fmax_ghz_n16, _n26 per N); a run in which CLKOUT carries no period prints 99
  clkout_fmax_ratio_relock    the same over the relock runs (relock_n16, relock_n26), the worst of both N
                              (clkout_fmax_ratio_relock_n16, _n26 per N); a run whose loop did not lose lock
                              and lock again prints 99 (its relock not shown)
  clkout_edges_off            CLKOUT's rising edges while LOCK was low and CTRL.OUT_ON 0, after the gate's
                              two-flop latency (the first two DCO rising edges after the enable fell), over
                              every run; besides, clkout_edges_latency (those within it) and clkout_missed_on
                              (the DCO's rising edges CLKOUT missed while enabled past that latency)
  model_wall_s                this bench's wall time, the block decks included
and, besides: coldstart_n16_us and coldstart_n26_us (the worst at each N); eq_bw_err_pct and eq_peak_err_db,
the loop equation's check (design review R1): a warm start at N = 26 with the gains for G = 0.10 from the
model's own parameters, its measured response against the sampled loop's equation; model_cal_fail_runs,
model_assert_reports (block assertions over every run), model_fit_wall_s, model_runs_cpu_s; and the fit's
fit_vm_edge_ref_off_mv, fit_vm_edge_ck_off_mv, fit_vm_lock_ck1_off_mv (schematic: its TDC decks' VM against its
DC value at the edge deck's REF edge and clock edge and at the lock deck's first clock edge; not with --params).
Every other figure is the model's (real-number SystemVerilog around the RTL) with block parameters fitted to
schematic block decks at the corner; the run folder is printed. It exits non-zero when a block deck or a
model run fails (a crash, an exit code, a missing figure); block assertions are counted and reported, and
never stop a run.

By hand: python3 benches/model.py --corner tt [--out DIR] [--params FILE (skip the fit)]
"""
import argparse
import concurrent.futures
import fcntl
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "budget"))
from spicerun import ROOT, Corner, SimError  # noqa: E402
import jitter  # noqa: E402
import spectra  # noqa: E402

MODEL = ROOT / "build/model/Vadpll_model"
PHASES = [k / 8 for k in range(8)]      # REF's start phase, a fraction of its period
NS = (16, 26)
TLIMIT_US = 12.0                         # simulated length of a cold start after EN
CLKOUT_HOLD_US = 8.0                     # the CLKOUT runs' time in lock after settling
RELOCK_STEP_PS = 1000.0                  # the relock runs' REF phase step in lock
RELOCK_US = 10.0                         # their time allowed to lose lock and find it again
WORKERS = 2                              # model runs at once (the cores are shared)
LOOP_G = 0.10                            # the loop gain that calibration aims at (architecture section 3)
F_REF_MHZ = 250.0
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)


class RunError(RuntimeError):
    """A model run that crashed or printed no figure."""


def build():
    """make model, one build at a time (signoff runs the corners side by side)."""
    lock = ROOT / "build/model/.build.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        res = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT, capture_output=True,
                             text=True)
    if res.returncode != 0 or not MODEL.exists():
        raise RunError(f"model build failed:\n{res.stdout[-3000:]}{res.stderr[-3000:]}")


def run_case(folder, params, tag, args):
    """One driver run: its log in FOLDER/TAG.log; returns ({figure: float}, log text, wall s)."""
    cmd = [str(MODEL), f"+params={params}"] + args
    start = time.time()
    res = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=1800)
    wall = time.time() - start
    text = res.stdout + res.stderr
    (folder / f"{tag}.log").write_text(" ".join(cmd) + "\n" + text)
    if res.returncode != 0:
        raise RunError(f"model run {tag} failed (exit {res.returncode}): {text.strip().splitlines()[-3:]}")
    figs = {}
    for name, value in FIGURE.findall(res.stdout):
        try:
            figs[name] = float(value)
        except ValueError:
            raise RunError(f"model run {tag}: {name} = {value} is not a number")
    for need in ("coldstart_us", "gain_err_pct", "assert_reports", "clkout_fmax_ratio", "clkout_periods",
                 "clkout_edges_off", "clkout_edges_latency", "clkout_missed_on"):
        if need not in figs:
            raise RunError(f"model run {tag}: no {need} (see {folder / (tag + '.log')})")
    return figs, text, wall


def read_params(path):
    """The parameter file as {key: float} (the corner's name left aside)."""
    out = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if "=" in line:
            key, value = (x.strip() for x in line.split("=", 1))
            try:
                out[key] = float(value)
            except ValueError:
                pass
    return out


def equation_case(p, n=26, g=LOOP_G):
    """The warm start for the loop equation's check at N: the codes where the loop sits (the fit's band for
    N, the I nearest the target in the model's table, P = 15, the integrator for the rest) and the gains for loop gain G from the model's own
    parameters: a = G D f^2 / (N kp), b = a G / 8, K_I/K_P = ki / kp. Returns (plusargs, a)."""
    band = int(p[f"band_n{n}"])
    kp, ki = p[f"kp_mhz_n{n}"], p[f"ki_mhz_n{n}"]
    f_target = n * F_REF_MHZ / 1000.0                       # GHz
    # I where the model's own table puts the target (the fit's i_n is the transistor DCO's)
    i = min(127, max(0, 64 + round((f_target - p[f"f_band_ghz_{band}"]) * 1000.0 / ki)))
    f15 = p[f"f_band_ghz_{band}"] + ki * 1e-3 * (i - 64)    # GHz at P = 15
    s = (f_target - f15) * 1000.0 / kp
    a = g * p["tdc_step_ps"] * 1e-3 * f_target ** 2 * 1000.0 / (n * kp)   # D f^2 / (N kp), f in GHz, kp in MHz
    args = ["+case=resp", "+preset=1", f"+n={n}", f"+band={band}", f"+i={i}", "+p=15", f"+s={s:.4f}",
            f"+a={a:.5f}", f"+b={a * g / 8:.6f}", f"+kikp={ki / kp:.4f}", "+phase=0.1"]
    return args, s


def equation_response(g, alpha, ratio=1 / 8):
    """The sampled loop's closed-loop response (architecture section 3): e_k = (x_k - u_k) / D,
    y_k = a e_k + s_k (s_k = s_(k-1) + b e_k, b / a = G / 8), and DIVR's next edge moves by the code of the
    last update for the share 1 - ALPHA of the cycle after REFB's edge and by the one before for ALPHA:
    H = L / (1 + L), L = G (1 + (b/a) z / (z - 1)) (ALPHA z^-1 + 1 - ALPHA) / (z - 1).
    Returns (-3 dB bandwidth in MHz, peaking in dB)."""
    f = np.logspace(np.log10(0.05), np.log10(60), 4000) * 1e6
    loop = spectra.loop_gain(f, g, alpha, g * ratio, F_REF_MHZ * 1e6)     # the jitter budget's loop too
    mag = 20 * np.log10(np.abs(loop / (1 + loop)))
    below = np.nonzero(mag < -3.0103)[0]
    return float(f[below[0]] / 1e6), float(max(0.0, mag.max()))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="corner when run by hand (default tt; signoff sets its own)")
    ap.add_argument("--out", help="run folder when run by hand")
    ap.add_argument("--params", help="a parameter file to use instead of the fit (by hand only)")
    args = ap.parse_args()
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if args.params and under_signoff:
        sys.exit("model: --params never runs under signoff (the fit makes the parameters)")
    start = time.time()
    corner = Corner(None if under_signoff else (args.corner or "tt"),
                    None if under_signoff else (args.out or ROOT / "build/model" / f"run_{args.corner or 'tt'}"))
    folder = corner.folder
    params = folder / "model_params.txt"
    fit_wall = 0.0
    fit_vm = {}
    try:
        if args.params:
            params.write_text(Path(args.params).read_text())
            source = f"the parameter file {args.params} (by hand)"
        else:
            import model_fit
            fit = model_fit.fit(corner)
            model_fit.write_params(params, fit)
            fit_wall = time.time() - start
            fit_vm = {"fit_vm_edge_ref_off_mv": fit["tdc_vm_edge_ref_off_mv"],
                      "fit_vm_edge_ck_off_mv": fit["tdc_vm_edge_ck_off_mv"],
                      "fit_vm_lock_ck1_off_mv": fit["tdc_vm_lock_ck_off_mv"][0]}
            for line in fit.get("log", []):
                print(f"model_fit: {line}")
            source = f"fitted at {corner.name} to the schematic block decks of benches/model_fit.py"
        build()
        runs_dir = folder / "model_runs"
        runs_dir.mkdir(exist_ok=True)
        jobs = {}
        # the jitter budget's decks (at most two ngspice runs at once) beside the model runs
        p_all = jitter.read_all_params(params)
        budget_log = []
        budget_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        budget_job = budget_pool.submit(jitter.simulate, corner, p_all, budget_log.append)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            # the three response runs first, so that the cold starts fill in beside them: the two after
            # the cold start, and the loop equation's check (a warm start at the gains for G = 0.10)
            eq_args, eq_s = equation_case(read_params(params))
            jobs["resp_eq_n26"] = pool.submit(run_case, runs_dir, params, "resp_eq_n26", eq_args)
            for n in NS:
                jobs[f"resp_n{n}"] = pool.submit(run_case, runs_dir, params, f"resp_n{n}",
                                                 ["+case=resp", f"+n={n}", "+phase=0.1",
                                                  f"+tlimit_us={TLIMIT_US}"])
            for n in NS:
                jobs[f"clkout_n{n}"] = pool.submit(run_case, runs_dir, params, f"clkout_n{n}",
                                                   ["+case=clkout", f"+n={n}", "+phase=0.1",
                                                    f"+tlimit_us={TLIMIT_US}", f"+hold_us={CLKOUT_HOLD_US}"])
                jobs[f"relock_n{n}"] = pool.submit(run_case, runs_dir, params, f"relock_n{n}",
                                                   ["+case=clkout", f"+n={n}", "+phase=0.1",
                                                    f"+tlimit_us={TLIMIT_US}", f"+hold_us={CLKOUT_HOLD_US}",
                                                    f"+ref_step_ps={RELOCK_STEP_PS}", f"+relock_us={RELOCK_US}"])
            for n in NS:
                for k, ph in enumerate(PHASES):
                    jobs[f"cold_n{n}_p{k}"] = pool.submit(run_case, runs_dir, params, f"cold_n{n}_p{k}",
                                                          ["+case=cold", f"+n={n}", f"+phase={ph}",
                                                           f"+tlimit_us={TLIMIT_US}"])
            res = {tag: job.result() for tag, job in jobs.items()}
        sims = budget_job.result()
        budget_pool.shutdown()
    except (SimError, RunError, subprocess.TimeoutExpired) as err:
        corner.stop_all()                  # the jitter budget's decks, if still under way
        print(f"model: FAILED at {corner.name}: {err}", file=sys.stderr)
        sys.exit(1)

    figs = {tag: r[0] for tag, r in res.items()}
    cpu_runs = sum(r[2] for r in res.values())
    print(f"model: run folder {folder}; block parameters {source}; model runs in {runs_dir}")
    print("model: every figure below is the model's (real-number SystemVerilog blocks around "
          "rtl/adpll_logic.sv, Verilator)")
    cold = {}
    for n in NS:
        tags = [t for t in figs if t.startswith(f"cold_n{n}_")]
        cold[n] = max(figs[t]["coldstart_us"] for t in tags)
        for t in sorted(tags) + [f"resp_n{n}", f"clkout_n{n}"]:
            f = figs[t]
            print(f"model: {t}: coldstart {f['coldstart_us']:.3f} us, settled {int(f['settled'])}, "
                  f"LOCK rose {int(f['lock_rose'])} at {f['lock_us']:.3f} us, held {int(f['held_after_settle'])}, "
                  f"CAL_FAIL {int(f['cal_fail'])}, band {int(f['codes_band'])} I {int(f['codes_i'])} "
                  f"P {int(f['codes_p'])}, a {f['gain_a']:.4f}, G error {f['gain_err_pct']:+.2f} %, "
                  f"assertion reports {int(f['assert_reports'])}")
    for n in NS:
        r = figs[f"resp_n{n}"]
        lines = [ln for ln in res[f"resp_n{n}"][1].splitlines() if ln.startswith("resp ")]
        for ln in lines:
            print(f"model: n{n} {ln}")
        if not r.get("resp_done"):
            print(f"model: n{n}: the loop did not settle after the cold start: no response measured")
    # the loop equation's check: the model's response at the gains for G = 0.10 against the equation's
    p = read_params(params)
    eq = figs["resp_eq_n26"]
    # the share of DIVR's cycle before REFB's edge: DIVR at t_REF - lock offset, REFB at t_REF - t_refbuf +
    # T / 2 + t_refb
    alpha = (2000.0 - p["t_refbuf_ps"] + p.get("t_refb_ps", p["t_refbuf_ps"]) + p["tdc_lock_offset_ps"]) / 4000.0
    eq_bw, eq_pk = equation_response(eq["g_true"], alpha)
    print(f"model: loop equation check, N = 26, warm start (integrator preset {eq_s:+.2f} P codes), G = "
          f"{eq['g_true']:.4f} (the model's own): model {eq.get('bw_mhz', 0):.3f} MHz, {eq.get('peak_db', 99):.3f} dB; "
          f"equation {eq_bw:.3f} MHz, {eq_pk:.3f} dB")
    print(f"eq_bw_err_pct = {100 * (eq.get('bw_mhz', 0) / eq_bw - 1):.2f}")
    print(f"eq_peak_err_db = {eq.get('peak_db', 99) - eq_pk:.3f}")
    print(f"bw_n16_mhz = {figs['resp_n16'].get('bw_mhz', 0.0):.4f}")
    print(f"bw_n26_mhz = {figs['resp_n26'].get('bw_mhz', 0.0):.4f}")
    print(f"peak_n16_db = {figs['resp_n16'].get('peak_db', 99.0):.4f}")
    print(f"peak_n26_db = {figs['resp_n26'].get('peak_db', 99.0):.4f}")
    print(f"coldstart_n16_us = {cold[16]:.4f}")
    print(f"coldstart_n26_us = {cold[26]:.4f}")
    print(f"coldstart_us = {max(cold.values()):.4f}")
    for n in NS:
        # over the runs that settled (a loop that never locked has no calibrated gain to judge: -100)
        tags = [t for t in figs if (t == f"resp_n{n}" or t.startswith(f"cold_n{n}_")) and figs[t]["settled"]]
        err = max((figs[t]["gain_err_pct"] for t in tags), key=abs) if tags else -100.0
        if not tags:
            print(f"model: n{n}: no run settled: no calibrated loop gain (gain_err_n{n}_pct printed as -100)")
        print(f"gain_err_n{n}_pct = {err:.3f}")
    # CLKOUT behind the clock gate (design review R27): every run at each N, from time 0
    def clk_line(t):
        f = figs[t]
        print(f"model: {t}: CLKOUT first edge {f['clkout_first_us']:.4f} us after EN (LOCK at "
              f"{f['lock_us']:.4f} us), {int(f['clkout_periods'])} periods, highest "
              f"{f['clkout_fmax_ghz']:.6f} GHz = {f['clkout_fmax_ratio']:.6f} N f_ref at "
              f"{f['clkout_fmax_at_us']:.4f} us (band {int(f['clkout_fmax_band'])}, LOCK "
              f"{int(f['clkout_fmax_lock'])}, state {int(f['clkout_fmax_state'])}), with LOCK high "
              f"{f['clkout_fmax_locked_ratio']:.6f}; edges with the enable off: {int(f['clkout_edges_latency'])} "
              f"in the gate's latency, {int(f['clkout_edges_off'])} after it; missed while on "
              f"{int(f['clkout_missed_on'])}; hand-overs in lock {int(f['handovers_locked'])}")
        if f["clkout_periods"] == 0:
            print(f"model: {t}: CLKOUT carried no period: its highest frequency can't be judged (99)")

    ratio, ratio_re = {}, {}
    for n in NS:
        tags = sorted(t for t in figs if (t.endswith(f"_n{n}") or t.startswith(f"cold_n{n}_"))
                      and not t.startswith("relock_"))
        for t in tags:
            clk_line(t)
        worst = max(tags, key=lambda t: figs[t]["clkout_fmax_ratio"])
        ratio[n] = figs[worst]["clkout_fmax_ratio"]
        print(f"model: n{n}: CLKOUT's highest frequency over every run at N = {n} from reset (the relock's "
              f"apart): run {worst}")
        print(f"clkout_fmax_ghz_n{n} = {figs[worst]['clkout_fmax_ghz']:.6f}")
        print(f"clkout_fmax_ratio_n{n} = {ratio[n]:.6f}")
    print(f"clkout_fmax_ratio = {max(ratio.values()):.6f}")
    for n in NS:
        t = f"relock_n{n}"
        f = figs[t]
        clk_line(t)
        print(f"model: {t}: REF stepped {f.get('relock_step_ps', 0):.0f} ps in lock (LOCK then "
              f"{int(f.get('relock_lock_at_step', 0))}): LOCK fell {f.get('relock_lock_fell_us', -1):.4f} us and rose "
              f"again {f.get('relock_lock_rose_us', -1):.4f} us after the step")
        relocked = f.get("relock_lock_at_step", 0) == 1 and f.get("relock_lock_rose_us", -1) >= 0
        if not relocked:
            print(f"model: {t}: the loop did not lose lock and find it again: its relock is not shown (99)")
        ratio_re[n] = f["clkout_fmax_ratio"] if relocked else 99.0
        if ratio_re[n] > 1.02:
            print(f"model: MISS {t}: CLKOUT carried {f['clkout_fmax_ghz']:.4f} GHz = {ratio_re[n]:.4f} N f_ref "
                  f"(band {int(f['clkout_fmax_band'])}, LOCK {int(f['clkout_fmax_lock'])}, state "
                  f"{int(f['clkout_fmax_state'])}) against 1.02")
        print(f"clkout_fmax_ratio_relock_n{n} = {ratio_re[n]:.6f}")
    print(f"clkout_fmax_ratio_relock = {max(ratio_re.values()):.6f}")
    print(f"clkout_edges_off = {sum(int(f['clkout_edges_off']) for f in figs.values())}")
    print(f"clkout_edges_latency = {sum(int(f['clkout_edges_latency']) for f in figs.values())}")
    print(f"clkout_missed_on = {sum(int(f['clkout_missed_on']) for f in figs.values())}")
    print(f"handovers_locked = {sum(int(f['handovers_locked']) for f in figs.values())}")
    # the jitter budget: the loop gain the model's calibration set at N = 26 (its response run)
    r26 = figs["resp_n26"]
    if r26.get("settled") and "g_true" in r26:
        g_cal, g_how = r26["g_true"], "the model's calibration at N = 26 (run resp_n26)"
    else:
        g_cal, g_how = LOOP_G, "the design's 0.10: run resp_n26 did not settle, so no calibrated gain"
    try:
        jfigs = jitter.assemble(corner, p_all, g_cal, sims, budget_log.append)
    except (SimError, ValueError, KeyError) as err:
        print(f"model: FAILED at {corner.name}: the jitter budget: {err}", file=sys.stderr)
        sys.exit(1)
    print(f"model: jitter budget at {corner.name} (budget/jitter.py), loop gain G = {g_cal:.4f} from {g_how}; "
          f"its decks in {folder}")
    for line in budget_log:
        print(f"model: jitter: {line}")
    print(f"model: jitter budget: each figure from rj_dco_ps to jitter_decks_cpu_s is an {jitter.LABEL}, "
          "never the jitter of a noiseless run")
    for name, v in jfigs.items():
        print(f"{name} = {v:.4f}")
    print(f"model_cal_fail_runs = {sum(int(f['cal_fail']) for f in figs.values())}")
    print(f"model_assert_reports = {sum(int(f['assert_reports']) for f in figs.values())}")
    for name, v in fit_vm.items():
        print(f"{name} = {v:.3f}")
    print(f"model_fit_wall_s = {fit_wall:.1f}")
    print(f"model_runs_cpu_s = {cpu_runs:.1f}")
    print(f"model_wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
