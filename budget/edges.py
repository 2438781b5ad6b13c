"""The edge noise of the reference and feedback paths: each comparison's time error from device noise.

Each comparison of the TDC sets REF's rising edge at the lock tap against DIVR's rising edge at the flops'
clock. REF's edge passes the reference buffer's two inverters, the line's input mux (two stages) and 16
line stages (two inverters each); DIVR's edge comes from the DCO's falling edge at OUTA through the tap's
two inverters, the retime flop (its clock's two inverters, then Y, QB and Q), the clock mux (two
stages) and the flops' clock buffer (two). The divider's cells only set DIV, which the retime flop samples with tens of picoseconds of
margin: their noise does not reach DIVR's edge.

Each stage's edge [A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE JSSC 2006, its
analysis of an inverter's edge: the noise charge that the switching device's channel noise adds while it
charges the node]: the switching device's white noise current S_i (single-sided) integrated over the
stage's delay tau gives a charge of variance S_i tau / 2, and the crossing moves by that charge over the
switching current I: sigma_t^2 = S_i tau / (2 I^2), which is the node's noise voltage (that charge over
the node's capacitance C) over its slew (I / C) at the crossing. A stage's flicker is a slow current
error di, which moves its delay by tau di / I: S_t(f) = (tau / I)^2 K / f. S_i, K and I come from ngspice
at the stage's bias in the transition (.op and .noise, no KLU): the stage's input held at the rail it
switches to and its output held at mid-rail by a source, the short-circuit noise current read through a
noiseless sense source (each device's white part at 1 GHz and its K at 1 MHz, as budget/devnoise.py reads
them). tau: the fit's delays at the corner (the reference buffer's REF_IN-to-REF delay over its two
stages, the TDC's step over a line stage's two inverters, the first tap's delay over the mux and first
stage's four, the flops' clock delay over the clock mux's and clock buffer's four, and DIVR after OUTA's falling edge over the
tap's and retime flop's seven stages).
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spicerun import SimError  # noqa: E402

import devnoise  # noqa: E402

LINE_STAGES = 16      # REF's edge passes the mux and 16 line stages to the lock tap (code 16)

# (name, cell, its signal ports, held {net: level}, the sensed net, stages on the path, tau key); levels
# 'vdd', '0' or 'mid'; "x.NET" is a net inside the cell; the cell's ports are the bench's nets e_<name>_<port>
V, Z, M = "vdd", "0", "mid"
STAGES = [
    # REF's rising edge: REF_IN high, the buffer's first node falls (its 2-fin nmos) ...
    ("refbuf_n1", "refbuf", "IN OUT B", {"in": V, "x.n1": M}, "x.n1", 1, "refbuf"),
    # ... and REF rises (the 4-fin pmos)
    ("refbuf_ref", "refbuf", "IN OUT B", {"in": V, "x.n1": Z, "out": M}, "out", 1, "refbuf"),
    # the line's input mux, CAL = 0: its inner node falls through the A branch's nmos stack, Y rises (12 fins)
    ("mux_yb", "calmux", "A B S Y", {"a": V, "b": Z, "s": Z, "x.yb": M}, "x.yb", 1, "tap0"),
    ("mux_y", "calmux", "A B S Y", {"a": V, "b": Z, "s": Z, "x.yb": Z, "y": M}, "y", 1, "tap0"),
    # each line stage: MID falls (2-fin nmos), OUT rises (3-fin pmos); 16 stages to the lock tap
    ("line_mid", "tdc_stage", "IN MID OUT", {"in": V, "mid": M}, "mid", LINE_STAGES, "line"),
    ("line_out", "tdc_stage", "IN MID OUT", {"in": V, "mid": Z, "out": M}, "out", LINE_STAGES, "line"),
    # DIVR's edge: the DCO's falling edge at the tap on NA, its MID rises (4-fin pmos), OUTA falls (12 fins)
    ("tap_mid", "dco_tap", "IN OUT", {"in": Z, "x.mid": M}, "x.mid", 1, "divr"),
    ("tap_out", "dco_tap", "IN OUT", {"in": Z, "x.mid": V, "out": M}, "out", 1, "divr"),
    # the retime flop with DIV high: ckb rises, ck falls, Y rises (pmos stack), QB falls, Q (DIVR) rises
    ("retime_ckb", "retime", "D CLK Q", {"d": V, "clk": Z, "x.ckb": M}, "x.ckb", 1, "divr"),
    ("retime_ck", "retime", "D CLK Q", {"d": V, "clk": Z, "x.ckb": V, "x.ck": M}, "x.ck", 1, "divr"),
    ("retime_y", "retime", "D CLK Q", {"d": V, "clk": Z, "x.ck": Z, "x.x": Z, "x.y": M}, "x.y", 1, "divr"),
    ("retime_qb", "retime", "D CLK Q", {"d": V, "clk": Z, "x.ck": Z, "x.y": V, "x.qb": M}, "x.qb", 1, "divr"),
    ("retime_q", "retime", "D CLK Q", {"d": V, "clk": Z, "x.qb": Z, "q": M}, "q", 1, "divr"),
    # the flops' clock mux (DIVR on its A input, CAL = 0), as the line's input mux
    ("ckmux_yb", "calmux", "A B S Y", {"a": V, "b": Z, "s": Z, "x.yb": M}, "x.yb", 1, "ck"),
    ("ckmux_y", "calmux", "A B S Y", {"a": V, "b": Z, "s": Z, "x.yb": Z, "y": M}, "y", 1, "ck"),
    # the flops' clock buffer after it: YB falls (12-fin nmos), CK rises (36-fin pmos)
    ("ckbuf_yb", "tdc_ckbuf", "A Y", {"a": V, "x.yb": M}, "x.yb", 1, "ck"),
    ("ckbuf_y", "tdc_ckbuf", "A Y", {"a": V, "x.yb": Z, "y": M}, "y", 1, "ck"),
]


def taus(p):
    """Each stage's delay (s) from the fit's figures at the corner (see the module's docstring)."""
    t_divr = p.get("t_divr_fall_ps_n26")
    if t_divr is None or not np.isfinite(t_divr):
        raise SimError("edges: no t_divr_fall_ps_n26 in the fit's figures")
    return {"refbuf": p["t_refbuf_ps"] / 2 * 1e-12, "tap0": p["tdc_tap0_ps"] / 4 * 1e-12,
            "line": p["tdc_step_ps"] / 2 * 1e-12, "ck": p["tdc_ck_delay_ps"] / 4 * 1e-12,
            "divr": t_divr / 7 * 1e-12}


def deck(corner, tag):
    vdd = corner.vdd
    level = {"vdd": f"{vdd:.6f}", "0": "0", "mid": f"{vdd / 2:.6f}"}
    lines = [f"* jitter budget at {corner.name}: the reference and feedback paths' stages, each held in its "
             "transition (budget/edges.py)", f".include {corner.header}", f".include {corner.netlist}",
             "vdd vdd 0 {vdd}",
             "* straight to source stepping (the held nodes leave gmin stepping nothing to gain)",
             ".options gminsteps=0",
             "* the .noise analyses' input: a dummy source (every output is a sense current)",
             "vac acin 0 dc 0 ac 1", "rac acin 0 1k noisy=0"]
    for name, cell, ports, held, sense, _n, _t in STAGES:
        nets = {p.lower(): f"e_{name}_{p.lower()}" for p in ports.split()}
        if cell == "refbuf":
            inst = f"x{name} {nets['in']} {nets['out']} {nets['b']} vdd 0 refbuf"
        else:
            inst = f"x{name} {' '.join(nets[p.lower()] for p in ports.split())} vdd 0 {cell}"
        lines += [f"* stage {name}", inst]
        for net, lv in held.items():
            node = f"x{name}.{net[2:]}" if net.startswith("x.") else nets[net]
            tagn = net.replace(".", "_")
            if net == sense:
                lines += [f"vh_{name}_{tagn} h_{name} 0 {level[lv]}", f"vsense_{name} h_{name} {node} 0",
                          f"hs_{name} s_{name} 0 vsense_{name} 1"]
            else:
                lines.append(f"vh_{name}_{tagn} {node} 0 {level[lv]}")
        # the cell's other ports: outputs free (a wire each, held nothing), inputs at the levels above
        for p in ports.split():
            if p.lower() not in held and p.lower() not in ("out", "y", "q", "b", "mid"):
                raise SimError(f"edges: stage {name}: port {p} has no level")
        if cell == "refbuf":
            lines.append(f"cw_{name} {nets['b']} 0 {{wire*cscale}}")
    lines += [".control", "set filetype=binary", "op"]
    lines += [f"print i(vsense_{s[0]})" for s in STAGES]
    for k, s in enumerate(STAGES):
        lines += [f"noise v(s_{s[0]}) vac dec 2 1e5 1e10 1", f"setplot noise{2 * k + 1}",
                  f"write {tag}_{k}.raw all", "setplot op1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, p, tag="edge_noise"):
    """One comparison's time error (REF's path and DIVR's, independent): sigma_t (s rms, white a cycle) and
    k_t (s^2, its flicker S_t = k_t / f), each stage's white share, the log lines, the wall time."""
    text, wall = corner.run(deck(corner, tag), tag)
    if "SPARSE" not in text:
        raise SimError(f"{tag}: the .noise deck is not on the sparse solver (the known traps of the tools "
                       "and the kit, ngspice: KLU breaks .noise)")
    tau = taus(p)
    total, k_t = 0.0, 0.0
    log = []
    shares = {}
    for k, (name, cell, _p, _h, _s, count, tkey) in enumerate(STAGES):
        m = re.search(rf"^i\(vsense_{name}\)\s*=\s*(\S+)", text, re.M | re.I)
        if not m:
            raise SimError(f"{tag}: no current for stage {name} in the log")
        i_sw = abs(float(m.group(1)))
        devs, _ = devnoise.read_point(corner.folder / f"{tag}_{k}.raw")
        s_i = sum(d[0] for d in devs.values())
        k_i = sum(d[1] for d in devs.values())
        if i_sw <= 0 or s_i <= 0:
            raise SimError(f"{tag}: stage {name}: current {i_sw} A, noise {s_i} A^2/Hz")
        var = s_i * tau[tkey] / (2 * i_sw ** 2)
        shares[name] = np.sqrt(var) * 1e15
        total += count * var
        # flicker: a slow current error di moves the stage's delay by tau di / I, so S_t = (tau / I)^2 K / f
        k_t += count * (tau[tkey] / i_sw) ** 2 * k_i
        log.append(f"{name} ({cell}, x{count}): I {i_sw * 1e6:.1f} uA, S_i {s_i:.3g} A^2/Hz, K {k_i:.3g} A^2, "
                   f"tau {tau[tkey] * 1e12:.2f} ps: {np.sqrt(var) * 1e15:.2f} fs an edge")
    log.append(f"one comparison: white {np.sqrt(total) * 1e15:.1f} fs rms, flicker S_t = {k_t:.3g} s^2 / f "
               f"(run {wall:.0f} s)")
    return {"sigma_t": float(np.sqrt(total)), "k_t": float(k_t), "shares_fs": shares, "log": log, "wall_s": wall}
