#!/usr/bin/env python3
"""Closed-loop bench of the ADPLL at 6.5 GHz (bench `loop`; also the behavioural loop, `make behav`).

At the corner it is run at, it
 1. sweeps the DCO in the loop's own deck, with the logic replaced by code sources through resistors and
    every block loaded by its real next stage, for the band and integral codes nearest 6.5 GHz and the
    proportional step there: the presets (band, I, P = 15 and the filter's integrator s for the rest);
 2. runs the whole deck with the logic in d_cosim, held in its preset reset, to find the divider's phase;
 3. runs the whole deck again with REF placed so that the loop closes on a phase error of 12 TDC steps,
    until the error stays within 2 LSB for 16 cycles (at most 60 cycles), then 32 held cycles;
and prints code_err_lsb, spur_dbc, power_mw, preset_ferr_mhz, settle_cycles, devices and wall_s.
It exits non-zero when the sweep finds no codes for 6.5 GHz or a simulation aborts.

With --behavioural BLOCKS (a comma list of refbuf, tdc, dco, div, retime, outbuf, codebuf, or 'all'), those
blocks are the stand-ins of model/behav_blocks.sp: the behavioural loop and its block-by-block swaps. That
never runs under signoff.
"""
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import ROOT, Corner, SimError, crossings, read_raw, sample  # noqa: E402

F_OUT = 6.5e9          # output frequency of the run (Hz)
F_REF = 250e6          # reference frequency (Hz)
T_REF = 1 / F_REF
N_DIV = 26             # N = 16 + NSEL
STEP_LSB = 12          # phase step at loop closure, in TDC steps
SETTLE_QUIET = 16      # cycles with |e| <= 2 that end the settling
SETTLE_MAX = 60        # cycles allowed for settling
HELD = 32              # cycles held after settling
TMAX = "3p"            # largest time step: about 50 steps a DCO cycle at 6.5 GHz
BLOCKS = ["refbuf", "tdc", "dco", "div", "retime", "outbuf", "codebuf"]
CODE_BITS = [("b", 6), ("i", 7), ("p", 5), ("ns", 4), ("cal", 1)]
FRAC_S = 8             # fraction bits of the preset integrator s


def bits(name, width):
    return [f"{name}{k}" if width > 1 else name for k in range(width)]


def levels_above(beh):
    """The hand-written levels above the cells that this variant uses."""
    files = []
    if "tdc" not in beh:
        files.append(ROOT / "spice/tdc.sp")
    if "dco" not in beh:
        files.append(ROOT / "spice/dco.sp")
    if "div" not in beh:
        files.append(ROOT / "spice/div.sp")
    return files


def analog_blocks(beh):
    """The IP's analog blocks and their loads: identical in the sweep and the loop decks."""
    s = lambda block: f"{block}_beh" if block in beh else block  # noqa: E731
    q = " ".join(bits("q", 32))
    lines = [
        "* reference: 250 MHz, rail to rail, 100 ps edges, through 200 ohm",
        "vref refsrc 0 pulse(0 {vdd} {ref_td} 100p 100p 1.9n 4n)",
        "rref refsrc ref_in {200*rscale}",
        f"xrefbuf ref_in ref refb vdd 0 {s('refbuf')}",
        f"xtdc ref divr dcob cal {q} vdd 0 {s('tdc')}",
        f"xdco {' '.join(bits('b', 6))} {' '.join(bits('i', 7))} {' '.join(bits('p', 5))} dcoa dcob dcoc vdd 0 "
        f"{s('dco')}",
        f"xdiv dcoa {' '.join(bits('ns', 4))} div vdd 0 {s('div')}",
        f"xretime div dcoa divr vdd 0 {s('retime')}",
        f"xoutbuf dcoc clkout vdd 0 {s('outbuf')}",
        "cspine clkout 0 {20f*cscale}",
        "* code buffers between the logic and the analog blocks, one for each bit",
    ]
    for name, width in CODE_BITS:
        for bit in bits(name, width):
            lines.append(f"xcb_{bit} l{bit} {bit} vdd 0 {s('codebuf')}")
    return lines


def header_lines(corner, beh, params):
    lines = [f"* ADPLL at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in levels_above(beh)]
    if beh:
        lines.append(f".include {ROOT / 'model/behav_blocks.sp'}")
    lines += [f".param {k}={v}" for k, v in params.items()]
    lines.append(".options method=trap")
    lines.append("* supply, ramped from zero (the run starts from uic: TSPC flops have no DC operating point)")
    lines.append("vdd vdd 0 pwl(0 0 100p {vdd})")
    return lines


def code_value(name, codes):
    return {"b": codes["band"], "i": codes["i"], "p": codes["p"], "ns": N_DIV - 16, "cal": 0}[name]


def sweep_deck(corner, beh, params, codes, tstop):
    """The DCO of the loop's deck with its real next stages, for the sweep: the code buffers fed by code
    sources through 1 kohm in place of the logic, the divider, the retime flop, the output buffer into
    the spine, and on OUTB the TDC's line-input mux (cell calmux, the only gate that the TDC's DCO port
    reaches) with REF running through it and the lead-in stage after it, as in spice/tdc.sp."""
    lines = header_lines(corner, beh, {**params, "ref_td": "0.5n"})
    lines += [line for line in analog_blocks(beh) if not line.startswith("xtdc ")]
    if "tdc" not in beh:
        lines += ["xsw_mux ref dcob cal sw_l0 vdd 0 calmux", "xsw_lead sw_l0 sw_m0 sw_l1 vdd 0 tdc_stage"]
    lines.append("* code sources through 1 kohm, in place of the logic")
    for name, width in CODE_BITS:
        value = code_value(name, codes)
        for k, bit in enumerate(bits(name, width)):
            level = "{vdd}" if (value >> k) & 1 else "0"
            lines.append(f"vs_{bit} s_{bit} 0 pwl(0 0 100p {level})")
            lines.append(f"rs_{bit} s_{bit} l{bit} {{1k*rscale}}")
    lines += [f".tran 1p {tstop} 0 {TMAX} uic", ".control", "set filetype=binary", "run",
              "write sweep.raw v(dcoa)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_f(corner, beh, params, codes, tag):
    """Frequency of the DCO with CODES held, from the loop's own deck: (Hz, wall s)."""
    tstop = 2.4e-9
    _, wall = corner.run(sweep_deck(corner, beh, params, codes, f"{tstop}"), f"sweep_{tag}")
    w = read_raw(corner.folder / "sweep.raw")
    edges = crossings(w["time"], w["v(dcoa)"], corner.vdd / 2)
    edges = edges[edges > 0.8e-9]       # after the supply ramp and the ring's start
    if len(edges) < 2:
        raise SimError(f"DCO did not oscillate at band {codes['band']} I {codes['i']} P {codes['p']}")
    return (len(edges) - 1) / (edges[-1] - edges[0]), wall


def dco_sweep(corner, beh, params, log):
    """Band, I and the integrator preset for 6.5 GHz, and the P step there, from the loop's own deck."""
    wall = 0.0
    cache = {}

    def f(band, i, p=15):
        nonlocal wall
        key = (band, i, p)
        if key not in cache:
            cache[key], w = measure_f(corner, beh, params, {"band": band, "i": i, "p": p},
                                      f"b{band}_i{i}_p{p}")
            wall += w
            log.append(f"sweep: band {band} I {i} P {p}: {cache[key] / 1e9:.4f} GHz")
        return cache[key]

    lo, hi = 0, 63                      # binary search on the band, I at mid-scale
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(mid, 64) <= F_OUT:
            lo = mid
        else:
            hi = mid
    band = min((lo, hi), key=lambda b: abs(f(b, 64) - F_OUT))
    f0, f127 = f(band, 0), f(band, 127)
    if not f0 <= F_OUT <= f127:
        raise SimError(f"no codes for 6.5 GHz: band {band} spans {f0 / 1e9:.4f} to {f127 / 1e9:.4f} GHz")
    i = int(round(127 * (F_OUT - f0) / (f127 - f0)))
    for _ in range(3):                  # secant steps on the integral code
        fi = f(band, i)
        ki = (f127 - f0) / 127
        step = int(round((F_OUT - fi) / ki))
        if step == 0:
            break
        i = min(127, max(0, i + step))
    fp0, fp30 = f(band, i, 0), f(band, i, 30)
    kp = (fp30 - fp0) / 30
    f15 = f(band, i, 15)
    s = (F_OUT - f15) / kp              # integrator preset, in P codes
    if abs(s) > 12:
        raise SimError(f"no codes for 6.5 GHz: the proportional bank is {s:.1f} codes from it")
    return {"band": band, "i": i, "p": 15, "s": s, "kp": kp, "ki": (f127 - f0) / 127, "f15": f15,
            "wall": wall}


def logic_lines(corner, presets, t_close):
    """The logic in d_cosim, with XSPICE bridges (delays set) to and from the analog blocks."""
    so = ROOT / "build/logic/adpll_cosim.so"
    if not so.exists():
        raise SimError(f"{so} is missing: run make cosim")
    s_code = int(round(presets["s"] * (1 << FRAC_S))) & 0xFFFF
    din = ["refb", "divr", "rstn", "hi"] + bits("q", 32)
    for value, width in ((presets["band"], 6), (presets["i"], 7), (presets["p"], 5), (s_code, 16),
                         (N_DIV - 16, 4)):
        din += ["hi" if (value >> k) & 1 else "lo" for k in range(width)]
    dout_codes = bits("lb", 6) + bits("li", 7) + bits("lp", 5) + bits("lns", 4) + ["lcal"]
    dout_obs = bits("oe", 7) + bits("oq", 2) + ["osat"]
    # Constant inputs share one digital node each.
    dnames = ["d_hi" if n == "hi" else "d_lo" if n == "lo" else f"d_{n}" for n in din]
    adc_in = ["refb", "divr", "rstn", "hi", "lo"] + bits("q", 32)
    lines = [
        "* the logic: RSTN releases the loop from its preset at t_close",
        f"vrstn rstn 0 pwl(0 0 {t_close} 0 {t_close + 20e-12} {{vdd}})",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        f"a_in [{' '.join(adc_in)}] [{' '.join('d_' + n for n in adc_in)}] lg_adc",
        # d_cosim takes a vector's bits from its most significant end: din[73] first, dout[32] first.
        f"a_logic [{' '.join(reversed(dnames))}] "
        f"[{' '.join('d_' + n for n in reversed(dout_codes + dout_obs))}] lg_cosim",
        f"a_out [{' '.join('d_' + n for n in dout_codes)}] [{' '.join(dout_codes)}] lg_dac",
        f"a_obs [{' '.join('d_' + n for n in dout_obs)}] [{' '.join(dout_obs)}] lg_dac",
        ".model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model lg_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)",
        f'.model lg_cosim d_cosim(simulation="{so}" delay=1p)',
    ]
    return lines


def loop_deck(corner, beh, params, presets, ref_td, t_close, tstop, probes, samples=None,
              raw="loop.raw", held=HELD):
    """The whole loop. With SAMPLES (mid-cycle times of cycles 0, 1, ...), the run stops itself once
    the error has stayed within 2 LSB for 16 cycles and 32 more are held, or after 60 unsettled cycles:
    the control script reads the logic's error e at each sample, between stops every 4 cycles."""
    lines = header_lines(corner, beh, {**params, "ref_td": f"{ref_td:.6e}"})
    lines += analog_blocks(beh)
    lines += logic_lines(corner, presets, t_close)
    if not samples:
        lines += [f".tran 1p {tstop:.6e} 0 {TMAX} uic", ".control", "set filetype=binary", "run",
                  f"write {raw} {' '.join(probes)}", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    ebits = " + ".join(f"{1 << k}*(v(oe{k}) > vdd/2)" for k in range(6))
    lines.append(f"* the bench's reading of the logic's error e (signed 7 bits), for the settle detector")
    lines.append(f"bev ev 0 v = {ebits} - 64*(v(oe6) > vdd/2)")
    times = " ".join(f"{x:.6e}" for x in samples)
    lines += [
        ".control", "set filetype=binary",
        f"compose ts values {times}",
        "let k = 0", "let quiet = 0", "let settled = -1", "let done = 0", "let tend = 0",
        f"stop when time > {samples[0] + 4 * T_REF:.6e}",
        f"tran 1p {tstop:.6e} 0 {TMAX} uic",
        "while done = 0",
        "  let tnow = time[length(time)-1]",
        f"  while (k < {SETTLE_MAX}) & (settled < 0)",
        "    let tk = ts[k]",
        "    if tk > tnow", "      break", "    end",
        "    meas tran evk find v(ev) at=$&tk",
        "    if abs(evk) <= 2", "      let quiet = quiet + 1", "    else", "      let quiet = 0", "    end",
        f"    if quiet >= {SETTLE_QUIET}", "      let settled = k + 1", "    end",
        "    let k = k + 1",
        "  end",
        "  if settled >= 0",
        f"    let tend = ts[settled + {held - 1}] + 0.3n", "    let done = 1",
        "  else",
        f"    if k >= {SETTLE_MAX}",
        f"      let tend = ts[{SETTLE_MAX - 1}] + 0.3n", "      let done = 1",
        "    else",
        f"      let tend = tnow + {4 * T_REF:.6e}",
        "    end",
        "  end",
        "  echo settle detector: time $&tnow cycles $&k quiet $&quiet settled $&settled",
        "  delete all",
        "  stop when time > $&tend",
        "  resume",
        "  let tafter = time[length(time)-1]",
        "  if tafter <= tnow",
        "    echo settle detector: the run did not go on past $&tnow",
        "    let done = 1",
        "  end",
        "end",
        f"write loop.raw {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decode(w, prefix, width, at, vdd, signed=False):
    value = np.zeros(len(at), dtype=int)
    for k in range(width):
        value += (sample(w["time"], w[f"v({prefix}{k})"], at) > vdd / 2).astype(int) << k
    if signed:
        value = np.where(value >= 1 << (width - 1), value - (1 << width), value)
    return value


def count_devices(corner, beh):
    """Transistors of the loop deck: N instances in the cells, times their uses in the levels above."""
    text = corner.netlist.read_text() + "".join(p.read_text() for p in levels_above(beh))
    subckts, current = {}, None
    for line in text.split("\n"):
        word = line.split()
        if not word:
            continue
        if word[0].lower() == ".subckt":
            current = word[1].lower()
            subckts[current] = []
        elif word[0].lower().startswith(".ends"):
            current = None
        elif current and word[0][0] in "nNxX":
            subckts[current].append(word)

    def count(name):
        total = 0
        for word in subckts.get(name, []):
            if word[0][0] in "nN":
                total += 1
            else:
                target = next((w.lower() for w in reversed(word[1:]) if "=" not in w), None)
                if target in subckts:
                    total += count(target)
        return total

    top = {"refbuf": 1, "tdc": 1, "dco": 1, "div": 1, "retime": 1, "outbuf": 1,
           "codebuf": sum(w for _, w in CODE_BITS)}
    return sum(n * count(b) for b, n in top.items() if b not in beh)


def tie_spur(edges, f_ref):
    """Reference spur (dBc) of a clock from its rising edges: the phase modulation at f_ref."""
    n = np.arange(len(edges))
    fit = np.polyfit(n, edges, 1)
    tie = edges - np.polyval(fit, n)
    period = fit[0]
    phase = 2 * math.pi * tie / period
    c = np.exp(-2j * math.pi * f_ref * edges)
    amp = 2 * abs(np.sum(phase * c)) / len(phase)
    return 20 * math.log10(max(amp / 2, 1e-12))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="corner when run by hand (default tt; signoff sets its own)")
    ap.add_argument("--behavioural", default="", help="blocks to run behavioural, or 'all'")
    ap.add_argument("--out", help="run folder when run by hand")
    ap.add_argument("--cycles", type=int, default=SETTLE_MAX + HELD, help="reference cycles after closure")
    ap.add_argument("--full", action="store_true", help="the whole transistor loop at ss or ff too")
    ap.add_argument("--no-stop", action="store_true", help="run all cycles, without the settle detector")
    ap.add_argument("--held", type=int, default=HELD, help="cycles held after settling (32)")
    ap.add_argument("--i-offset", type=int, default=0, help="integral preset offset (dual-path run)")
    ap.add_argument("--step", type=float, default=STEP_LSB, help="phase step at closure, TDC steps")
    args = ap.parse_args()
    beh = set(BLOCKS if args.behavioural == "all" else filter(None, args.behavioural.split(",")))
    if beh and os.environ.get("SIGNOFF_HEADER"):
        sys.exit("loop: behavioural blocks never run under signoff")
    if beh - set(BLOCKS):
        sys.exit(f"loop: unknown blocks {sorted(beh - set(BLOCKS))}")
    corner = Corner(args.corner if not os.environ.get("SIGNOFF_HEADER") else None, args.out)
    start = time.time()
    log = []
    params = {"beh_f0": 6.45e9, "beh_kb": 0.027, "beh_ki": 4e6, "beh_kp": 1e6, "beh_d": 8e-12,
              "beh_n": N_DIV}
    global TMAX
    for attempt in (1, 2):
        try:
            presets = dco_sweep(corner, beh, params, log)
            presets["i"] = min(127, max(0, presets["i"] + args.i_offset))
            if corner.name != "tt" and not args.full and not beh:
                # The whole transistor loop takes over an hour a corner here (about 20 s a simulated ns),
                # over the plan's 30 minutes: at ss and ff the specification's two-run form takes its
                # place, and that is not built yet. The sweep's figures are printed; the loop's are not.
                for line in log:
                    print(line)
                print(f"preset_band = {presets['band']}")
                print(f"preset_i = {presets['i']}")
                print(f"preset_ferr_mhz = {(presets['f15'] - F_OUT) / 1e6:.3f}")
                print(f"kp_mhz = {presets['kp'] / 1e6:.4f}")
                print(f"ki_mhz = {presets['ki'] / 1e6:.4f}")
                print(f"loop: no closed-loop run at {corner.name}: the transistor loop exceeds 30 minutes a "
                      f"corner and the two-run form that serves at ss and ff is not built yet "
                      f"(make loop-full CORNER={corner.name} runs the whole loop by hand)", file=sys.stderr)
                sys.exit(3)
            # Pre-run: the loop held in its preset, for the divider's phase and the TDC step.
            t_pre = 10.5e-9
            tap_probes = [] if "tdc" in beh else TAPS + ["v(xtdc.ck)"]
            probes = ["v(divr)", "v(ref)", "v(dcoa)"] + tap_probes
            _, wall_pre = corner.run(loop_deck(corner, beh, params, presets, 0.5e-9, 1.0, t_pre, probes,
                                               raw="prerun.raw"), "prerun")
            w = read_raw(corner.folder / "prerun.raw")
            t = w["time"]
            dv = crossings(t, w["v(divr)"], corner.vdd / 2)
            dv = dv[dv > 3e-9]
            if len(dv) < 2:
                raise SimError("pre-run: fewer than two DIVR edges")
            # The DCO's frequency at the preset codes (P = 15) in the whole deck, from its edges: the
            # sweep's deck loads OUTB with the TDC's input mux alone, so the integrator's preset is taken
            # from this frequency, and the sweep's miss is printed (design review R3).
            da = crossings(t, w["v(dcoa)"], corner.vdd / 2)
            da = da[da > 3e-9]
            f_loop = (len(da) - 1) / (da[-1] - da[0])
            presets["sweep_miss"] = presets["f15"] - f_loop
            # With --i-offset the integral code is off on purpose (the dual path at work): the
            # integrator takes up the rest, beyond the limiter, and the quantizer hands it back to I.
            presets["s"] = (F_OUT - f_loop) / presets["kp"]
            if abs(presets["s"]) > 14 and not args.i_offset:
                raise SimError(f"no codes for 6.5 GHz: in the whole deck the preset is {presets['s']:.1f} "
                               f"proportional codes away")
            presets["f_loop"] = f_loop
            if "tdc" in beh:
                # Stand-ins: tap k crosses k steps after REF at the refbuf's output; DIVR clocks directly.
                step = params["beh_d"]
                refx = crossings(t, w["v(ref)"], corner.vdd / 2)
                tap0, ck_delay = refx[0] - (0.5e-9 + 50e-12), 0.0
            else:
                # From the source's mid-edge to the taps (tap0 + k * step), and DIVR to the flops' clock.
                step, tap0 = tdc_line_from_taps(t, w, corner.vdd, dv[-1])
                ck = crossings(t, w["v(xtdc.ck)"], corner.vdd / 2)
                ck_delay = float(np.median([ck[ck > d][0] - d for d in dv[-2:] if len(ck[ck > d])]))
            t_divp = N_DIV / f_loop                              # DIVR's period at the preset codes
            t_div = dv[-1] + t_divp                              # next DIVR edge
            while t_div < t_pre + 2e-9:
                t_div += t_divp
            # RSTN is released through two REFB flops: the first update reads the DIVR edge two reference
            # cycles after the first one past t_close.
            t_div += 2 * t_divp
            # The flops then read code c = 16 + step: the clock lands mid-way between taps c and c + 1.
            t_ref = t_div + ck_delay - tap0 - (16.5 + args.step) * step   # the source's mid-edge
            ref_td = (t_ref - 50e-12) % T_REF
            t_close = t_ref - 2 * T_REF - 1e-9
            tstop = t_close + (args.cycles + 4.5) * T_REF
            # Mid-cycle sample times: cycle 0 is the fourth REFB rising edge after t_close, and REFB rises
            # as the reference source falls (its falling edge starts 2.0 ns after its rising edge).
            refb_rise = [ref_td + 2.05e-9 + j * T_REF for j in range(int(tstop / T_REF) + 2)]
            refb_rise = [x for x in refb_rise if x > t_close][3:]
            samples = [x + 1.5e-9 for x in refb_rise[:SETTLE_MAX + HELD]] if not args.no_stop else None
            probes = (["v(refb)", "v(divr)", "v(clkout)", "i(vdd)"] + [f"v({n})" for n in
                      bits("oe", 7) + bits("oq", 2) + ["osat"] + bits("lp", 5) + bits("li", 7) + bits("lb", 6)])
            _, wall_loop = corner.run(loop_deck(corner, beh, params, presets, ref_td, t_close, tstop, probes,
                                                samples, held=args.held), "loop")
            w = read_raw(corner.folder / "loop.raw")
            break
        except SimError as err:
            # The kit can abort with "timestep too small" at a 3 ps maximum step: everything is run
            # again at 2 ps, once (the sweep and the pre-run too, so that presets and loop agree).
            if attempt == 1 and "timestep too small" in str(err).lower():
                log.append(f"loop: {err}; all runs again at a 2 ps maximum step")
                TMAX = "2p"
                continue
            print(f"loop: FAILED at {corner.name}: {err}", file=sys.stderr)
            for line in log:
                print(line, file=sys.stderr)
            sys.exit(1)
    t = w["time"]
    vdd = corner.vdd
    rb = crossings(t, w["v(refb)"], vdd / 2)
    # RSTN is released through two REFB flops, and the first update is at the edge after: cycle 0 is the
    # fourth REFB rising edge after t_close (the first whose e_q is a live update).
    rb = rb[rb > t_close][3:]
    after = rb + 500e-12                      # codes, and the error they were made from, after each edge
    e = decode(w, "oe", 7, after, vdd, signed=True)
    p = decode(w, "lp", 5, after, vdd)
    icode = decode(w, "li", 7, after, vdd)
    qv = decode(w, "oq", 2, after, vdd)
    q = np.where(qv == 1, 1, np.where(qv == 3, -1, 0))
    quiet = np.abs(e) <= 2
    settle = None
    for k in range(SETTLE_QUIET - 1, min(len(e), SETTLE_MAX)):
        if quiet[k - SETTLE_QUIET + 1:k + 1].all():
            settle = k + 1
            break
    held = slice(settle, settle + args.held) if settle else slice(max(0, len(e) - args.held), len(e))
    code_err = int(np.max(np.abs(e[held]))) if len(e[held]) else 99
    t0, t1 = (rb[held.start] if held.start < len(rb) else rb[-1]), rb[min(held.stop, len(rb)) - 1]
    sel = (t >= t0) & (t <= t1)
    power = -vdd * np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t1 - t0) * 1e3
    ck = crossings(t, w["v(clkout)"], vdd / 2)
    ck = ck[(ck >= t0) & (ck <= t1)]
    spur = tie_spur(ck, F_REF) if len(ck) > 100 else 0.0
    devices = count_devices(corner, beh)
    wall = time.time() - start
    record = {"corner": corner.name, "behavioural": sorted(beh), "presets": presets, "e": e.tolist(),
              "p": p.tolist(), "i": icode.tolist(), "q": q.tolist(), "settle": settle,
              "t_close": t_close, "wall_loop_s": wall_loop, "wall_pre_s": wall_pre}
    (corner.folder / "loop.json").write_text(json.dumps(record, indent=1))
    for line in log:
        print(line)
    print(f"variant = {'behavioural: ' + ','.join(sorted(beh)) if beh else 'transistors'}")
    print(f"code_err_lsb = {code_err}")
    print(f"settle_cycles = {settle if settle else -1}")
    print(f"phase_step_lsb = {int(e[0]) if len(e) else 0}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    # The sweep's preset, taken into the whole deck, misses by this; the pre-run's reading takes it out.
    print(f"preset_ferr_mhz = {presets['sweep_miss'] / 1e6:.3f}")
    print(f"preset_band = {presets['band']}")
    print(f"preset_i = {presets['i']}")
    print(f"preset_s_codes = {presets['s']:.3f}")
    print(f"kp_mhz = {presets['kp'] / 1e6:.4f}")
    print(f"ki_mhz = {presets['ki'] / 1e6:.4f}")
    print(f"tdc_step_ps = {step * 1e12:.3f}")
    print(f"devices = {devices}")
    print(f"loop_wall_s = {wall_loop:.1f}")
    print(f"wall_s = {wall:.1f}")
    if not settle:
        print(f"loop: the error did not stay within 2 LSB for {SETTLE_QUIET} cycles within {SETTLE_MAX}",
              file=sys.stderr)


TAP_INDEX = list(range(4, 33, 4))   # line taps L4 .. L32 of the TDC: flop k samples tap L(k+1)
TAPS = [f"v(xtdc.l{k})" for k in TAP_INDEX]


def tdc_line_from_taps(t, w, vdd, t_after):
    """The TDC line at the corner, from REF's last rising edge that ran down it before T_AFTER: the step
    (slope of the tap crossing times against the tap index) and the time from the reference source's
    mid-edge to tap 0 of that fit."""
    refx = crossings(t, w["v(ref)"], vdd / 2, rising=True)
    t_ref = refx[refx < t_after - 0.3e-9][-1]
    period = refx[1] - refx[0]
    t_src = 0.5e-9 + 50e-12 + round((t_ref - 0.55e-9) / period) * period
    times = []
    for p in TAPS:
        x = crossings(t, w[p], vdd / 2, rising=None)
        x = x[x > t_ref]
        if not len(x):
            raise SimError(f"pre-run: no edge on {p}")
        times.append(x[0])
    slope, offset = np.polyfit(TAP_INDEX, times, 1)
    return float(slope), float(offset - t_src)


if __name__ == "__main__":
    main()
