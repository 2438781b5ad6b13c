"""The device noise of the DCO's ring over its cycle: ngspice .noise at the cycle's bias points.

The deck is the DCO block (spice/dco.sp) with its code buffers as spice/adpll.sp has them (each bit's own
size, fed from the code's level through 1 kohm), at the operating codes, on the corner's supply. At each of
POINTS instants of the last period of the unkicked transient (budget/isf.py's reference run), the three ring
nodes are held at that instant's voltages by sources; the rails VP and VN, the banks and the taps find
their own operating point around them. The current each device's noise drives into node NA is read
through the holding source's current (a zero-volt sense source and a current-controlled voltage source,
both noiseless: the short-circuit noise current, the node's own capacitance out of the way), as .noise
gives it per device: its flicker part (the model's 1/f term, as K_d = S_flicker(f) f at f = 1 MHz) and
the rest (thermal, gate and resistance noise: white, read at 1 GHz). By the ring's symmetry (three equal
stages, each node loaded by one tap) node NB and NC see the same noise a third and two thirds of a period
later, so one node over a whole period gives all three. The rails' own devices (the stages' headers and
footers, the band units' drive legs) feed all three nodes with one noise current, so their contributions
add coherently over the nodes (budget/spectra.py, shared); every other device's noise at NA (the stage
that drives NA, the banks' switches on NA, and the other stages' devices through the rails) is taken as
independent of the other nodes'.

The taps' outputs carry a 2 fF load each: with the ring nodes held, what follows a tap does not reach the
ring's noise. The .noise deck stays on ngspice's default sparse solver ("Known traps of the tools and the
kit", ngspice: KLU breaks .noise).
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from spicerun import SimError, crossings, read_raw  # noqa: E402

POINTS = 24            # bias points over one period (the ISF's 30 kicks and these are each interpolated)
F_FLICKER = 1e6        # where each device's flicker coefficient K_d = S_flicker(f) f is read
F_WHITE = 1e9          # where its white part is read
NODES = ("na", "nb", "nc")
# the rails' devices: each stage's header and footer (dco_stage N3, N4) and the band units' drive legs
# (band_unit N3, N4) feed VP and VN, which all three stages share: one noise current reaches every node
SHARED = re.compile(r"\.x(s|b)\d\.n[34]$")


def bias_points(w, dco, t_end, vdd, points=POINTS):
    """POINTS instants over NA's last whole period before T_END in the unkicked run W (budget/isf.py's
    reference): [(x, v_na, v_nb, v_nc)] with x the phase (rad) from NA's rising mid-rail crossing."""
    t = w["time"]
    rise = crossings(t, w[f"v(xf.{dco}.na)"], vdd / 2, rising=True)
    rise = rise[rise < t_end]
    if len(rise) < 2:
        raise SimError("devnoise: no whole period of the ring in the unkicked run")
    r0, r1 = rise[-2], rise[-1]
    out = []
    for k in range(points):
        tk = r0 + (r1 - r0) * k / points
        out.append((2 * np.pi * k / points,) + tuple(float(np.interp(tk, t, w[f"v(xf.{dco}.{n})"]))
                                                     for n in NODES))
    return out


def _codebuf_lines():
    """The code buffers of spice/adpll.sp that drive the DCO's banks (B, I, P), on the bench's supply."""
    _, body = model_fit._subckt(ROOT / "spice/adpll.sp", "adpll")
    out = []
    for w in model_fit._instance(body, "codebuf"):
        if re.fullmatch(r"[bip]\d", w[2].lower()):
            params = [x for x in w[1:] if "=" in x]
            out.append(f"{w[0]} {w[1].lower()} {w[2].lower()} vdd 0 codebuf {' '.join(params)}")
    if len(out) != 18:
        raise SimError(f"spice/adpll.sp: {len(out)} code buffers for the DCO's banks, not 18")
    return out


def deck(corner, band, i, points, raw_prefix, gmin_stepping=False):
    """The .noise deck: the DCO held at each bias point in turn (alter), one .noise analysis each.
    GMIN_STEPPING: leave ngspice's gmin stepping on (the slower path, taken when a held point's operating
    point fails without it)."""
    codes = model_fit.codes(band, i, n=26)
    lines = [f"* jitter budget at {corner.name}: the DCO ring's noise current into node NA at {len(points)} "
             f"bias points of its cycle (budget/devnoise.py)",
             f".include {corner.header}", f".include {corner.netlist}", f".include {ROOT / 'spice/dco.sp'}",
             "vdd vdd 0 {vdd}",
             *(["* gmin stepping left on: a held point's operating point failed without it (run again)"]
               if gmin_stepping else
               ["* straight to source stepping: gmin stepping fails at every held point and costs 2 s each",
                ".options gminsteps=0"]),
             "* the codes' levels through 1 kohm (a logic output's source impedance) into the code buffers"]
    for name, width in (("b", 6), ("i", 7), ("p", 5)):
        for k in range(width):
            v = "{vdd}" if (codes[name] >> k) & 1 else "0"
            lines += [f"vs_{name}{k} s_{name}{k} 0 {v}", f"rs_{name}{k} s_{name}{k} l{name}{k} {{1k*rscale}}"]
    lines += _codebuf_lines()
    lines += ["xd b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 p0 p1 p2 p3 p4 dcoa dcob dcoc vdd 0 dco",
              "* the taps' outputs: with the ring held, what follows a tap does not reach the ring's noise",
              "ca dcoa 0 {2f*cscale}", "cb dcob 0 {2f*cscale}", "cc dcoc 0 {2f*cscale}",
              "* the ring's nodes held at the bias point; NA's current sensed (noiseless sources)"]
    _, va, vb, vc = points[0]
    lines += [f"vh_na h_na 0 dc {va:.6f} ac 1", "vsense h_na xd.na 0",
              f"vh_nb h_nb 0 dc {vb:.6f}", "vs_nb h_nb xd.nb 0",
              f"vh_nc h_nc 0 dc {vc:.6f}", "vs_nc h_nc xd.nc 0",
              "hsense sense 0 vsense 1", ".control", "set filetype=binary"]
    for k, (_, va, vb, vc) in enumerate(points):
        lines += [f"alter vh_na dc = {va:.6f}", f"alter vh_nb dc = {vb:.6f}", f"alter vh_nc dc = {vc:.6f}",
                  "noise v(sense) vh_na dec 4 1e3 4e9 1", f"setplot noise{2 * k + 1}",
                  f"write {raw_prefix}_{k}.raw all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(path):
    """One bias point's .noise: {device: (white A^2/Hz, flicker K A^2)} and the total at F_FLICKER."""
    w = read_raw(path)
    f = w["frequency"]
    devs = {}
    for name in w:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        dev = name[len("onoise_"):]
        if f"onoise_{dev}_1overf" not in w:
            continue                       # a noise source of a device, not the device's total
        tot = w[name] ** 2                  # .noise gives each contribution as a density (A/sqrt(Hz))
        fl = w[f"onoise_{dev}_1overf"] ** 2
        k = float(np.interp(np.log(F_FLICKER), np.log(f), fl)) * F_FLICKER
        white = float(np.interp(np.log(F_WHITE), np.log(f), tot - fl))
        devs[dev] = (max(white, 0.0), k)
    # resistors (the code sources' 1 kohm) have no flicker part: their noise reaches NA through a code
    # buffer at a rail and is left out
    if not devs:
        raise SimError(f"{path}: no device noise in the .noise output")
    total = float(np.interp(np.log(F_FLICKER), np.log(f), w["onoise_spectrum"] ** 2))
    return devs, total


def run(corner, band, i, points, tag="ring_noise"):
    """Run the deck; return {x: [...], s_white: [...] (A^2/Hz), k_flicker: {device: [...]} (A^2),
    s_1mhz: [...] (A^2/Hz, the total at 1 MHz), devices: n, wall_s}."""
    try:
        text, wall = corner.run(deck(corner, band, i, points, tag), tag)
    except SimError as err:
        # A held point whose operating point fails without gmin stepping (seen at ff with the band bank's
        # top bit complemented: one point of 24 lost, "timestep too small" in the transient op) gets the
        # whole deck again with gmin stepping on: slower (about 90 s against 12 at ff), every point solved.
        if not re.search(r"timestep too small|operating point", str(err), re.I):
            raise
        # (the simulator's own message stays in the deck's log: signoff reads an error word in a bench's
        # output as a failed run)
        print(f"jitter budget: {tag} at {corner.name}: a held point's operating point was not found without "
              f"gmin stepping (see {tag}.log); the deck again with gmin stepping", flush=True)
        text, wall2 = corner.run(deck(corner, band, i, points, tag, gmin_stepping=True), tag)
        wall = wall2
    if "SPARSE" not in text:
        raise SimError(f"{tag}: the .noise deck is not on the sparse solver (the known traps of the tools "
                       "and the kit, ngspice: KLU breaks .noise)")
    xs, s1 = [], []
    kf, sw = {}, {}
    for k, (x, *_v) in enumerate(points):
        devs, total = read_point(corner.folder / f"{tag}_{k}.raw")
        xs.append(x)
        s1.append(total)
        for dev, (wd, kd) in devs.items():
            sw.setdefault(dev, [0.0] * len(points))[k] = wd
            kf.setdefault(dev, [0.0] * len(points))[k] = kd
    shared = {d for d in kf if SHARED.search(d)}
    return {"x": np.array(xs), "s_white": {d: np.array(v) for d, v in sw.items()},
            "k_flicker": {d: np.array(v) for d, v in kf.items()}, "shared": shared,
            "s_white_total": np.sum([np.array(v) for v in sw.values()], axis=0),
            "s_1mhz": np.array(s1), "devices": len(kf), "wall_s": wall}
