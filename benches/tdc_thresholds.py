#!/usr/bin/env python3
"""Bench `tdc_thresholds`: the TDC's DNL under mismatch read from each flop's own threshold, in the whole TDC as it operates."""
import argparse
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_mismatch as mm  # noqa: E402
from spicerun import ROOT, Corner, SimError, crossings, read_raw, sample  # noqa: E402

USAGE = """\
The case (issue 28): REF_IN from a source through 200 ohm with 100 ps edges, through the reference buffer
(spice/adpll.sp's refbuf) whose REFB drives the logic's load (logic_load, read from spice/adpll.sp); DIVR
from a 15 ps source edge through an inverter of the retime flop's output stage (4 + 4 fins), 2 fF on DIVR;
each Q into 2 fF; CAL and DCO held low through 1-fin inverters. Every device of the TDC (whatever cells
spice/tdc.sp instantiates, and any device of its own) carries delvtrand from tdc_mismatch's draw function,
so draw i here is draw i there; the reference buffer and the drivers are nominal. Maximum time step 1 ps.

Per draw:
  vm      the operating point of the TDC without its flops (they load VM with gates only): VM's DC value.
  settle  one 250 MHz cycle from uic with VM at its DC value: REF_IN rises, DIVR clocks the flops near the
          middle of the line, REF_IN falls 2 ns later; the state 4 ns after the rise, every node of it, is
          the state each test starts from (.ic on every node, the operating point found with them held).
          From the same run, the priors: each tap's crossing of VM after REF's port crossing, plus the
          aperture that the code read at the settle run's DIVR edge gives.
  tests   one REF edge and one DIVR edge each, from the settled state, stopped a read time after DIVR's
          edge (the decision time of the settle run's flops plus a margin, never the line's end): every
          Q is read, a flop whose Q (or, where the flop has them, its sense nodes ON and OP) has not left
          mid-rail counts as undecided and narrows nothing. Round 1 tests at each flop's prior; each
          later round bisects every bracket wider than 0.25 ps (a flop never seen to change is tested a
          step further out). REF-to-DIVR times are read at the TDC's ports, mid-rail.
A flop's threshold is the middle of its bracket; the DNL is tdc_mismatch's decoding (the count of ones;
a code's span from its first to its last reading, a code never read is -1; the ends saturate).

Prints "name = number": dnl_lsb, dnl_worst_draw, dnl_worst_code, step_ps, range_ps, wrong_way_flops,
widest_bracket_ps, tests, tdc_thresholds_wall_s, tdc_thresholds_cpu_s; a line per draw and its thresholds.
Exits non-zero when a run fails (spicerun reads each log), a measure is missing or a bracket can't close.

By hand: python3 benches/tdc_thresholds.py --corner ss [--temp -40] [--draws 0,1] [--out DIR]
"""

DRAWS = [0]             # CI's draws, set from the cost (docs/design-notes.md, TDC)
WORKERS = 4             # ngspice runs at once
TMAX = "1p"             # maximum time step
BRACKET = 0.25e-12      # every flop's bracket is closed to this
PAIR = 0.1e-12          # the two tests either side of a flop's estimated threshold
ESTIMATE = False        # place tests by the sense nodes' estimate (--estimate): not yet closing brackets faster
MAXROUNDS = 12
TDC_SP = ROOT / "spice/tdc.sp"
ADPLL_SP = ROOT / "spice/adpll.sp"
OPTIONS = [".options method=trap", ".options reltol=2e-3 rshunt=1e10"]   # tdc_mismatch's and the tdc bench's
# the settle run: REF_IN rises at TS_REF (100 ps edge), DIVR TS_DIV after REF's port crossing, high 1 ns;
# REF_IN high for 2 ns; the state is taken one 250 MHz period after REF_IN's rise
TS_REF, TS_DIV, PERIOD = 0.3e-9, 120e-12, 4e-9
TT_REF = 5e-12          # a test's REF_IN edge, from the settled state
SRC_NODES = {"vdd", "refsrc", "divg", "0", "lowin"}      # nodes a source drives: no .ic on them


# ------------------------------------------------------------------ the TDC, read from spice/tdc.sp
def _cell_of(words):
    nets = [x for x in words[1:] if "=" not in x]
    return nets[:-1], nets[-1].lower()


class TdcNet:
    """spice/tdc.sp read for its instances, flops, taps and VM, with every cell it instantiates copied from
    the corner's netlist with a delvtrand parameter on each of its devices."""

    def __init__(self, netlist_text):
        sc = mm.subckts(TDC_SP.read_text())
        if "tdc" not in sc:
            raise SimError("spice/tdc.sp: no subcircuit tdc")
        self.ports, self.body = sc["tdc"]
        cells = mm.subckts(netlist_text)
        self.inst, self.devs, mmtext, self.top_devs = [], {}, [], []
        for i, ln in enumerate(self.body):
            w = ln.split()
            if w[0][0] in "xX":
                nets, cell = _cell_of(w)
                if cell not in cells:
                    raise SimError(f"spice/tdc.sp: cell {cell} of {w[0]} is not in the corner's netlist")
                self.inst.append((w[0].lower(), cell, dict(zip(cells[cell][0], nets)), i))
            elif w[0][0] in "nN":
                self.top_devs.append((w[0].lower(), i))
        for cell in sorted({c for _, c, _, _ in self.inst}):
            ports, body = cells[cell]
            if any(ln[0] in "xX" for ln in body):
                raise SimError(f"cell {cell} instantiates other cells: the bench copies leaf cells only")
            names = [ln.split()[0].lower() for ln in body if ln[0] in "nN"]
            self.devs[cell] = names
            mmtext.append(f".subckt {cell}_mm {' '.join(ports)} " + " ".join(f"dv_{n}=0" for n in names))
            for ln in body:
                if ln[0] in "nN":
                    ln += f" delvtrand={{dv_{ln.split()[0].lower()}}}"
                mmtext.append(ln)
            mmtext.append(f".ends {cell}_mm")
        self.cells_mm = "* the TDC's cells with per-instance delvtrand (generated by benches/tdc_thresholds.py)\n" + \
            "\n".join(mmtext) + "\n"
        # the flops: the instances that drive a Q port; their clock (the port named CLK or CK), their VM
        # (the input net that all of them share) and their tap (the input net of their own)
        qport = {p.upper(): int(p[1:]) for p in self.ports if re.fullmatch(r"Q\d+", p, re.I)}
        flops = {}
        for name, cell, pm, _ in self.inst:
            for port, net in pm.items():
                if net.upper() in qport:
                    flops[qport[net.upper()]] = (name, cell, pm, port)
        if sorted(flops) != list(range(32)):
            raise SimError("spice/tdc.sp: expected 32 flops driving Q0 to Q31")
        ins = {}
        for k, (name, cell, pm, qp) in flops.items():
            ck = [p for p in pm if p.upper() in ("CLK", "CK")]
            if len(ck) != 1:
                raise SimError(f"spice/tdc.sp: flop {name} has no single clock port (CLK or CK)")
            ins[k] = (ck[0], {pm[p].upper() for p in pm if p not in (qp, ck[0]) and p.upper() not in ("VDD", "VSS")})
        common = set.intersection(*[s for _, s in ins.values()])
        self.flops = []
        for k in range(32):
            name, cell, pm, qp = flops[k]
            own = ins[k][1] - common
            vm = ins[k][1] & common
            if len(own) != 1 or len(vm) != 1:
                raise SimError(f"spice/tdc.sp: flop {name} compares no single tap with a shared VM")
            tap, vmn = own.pop(), vm.pop()
            inp = [p for p in pm if pm[p].upper() == tap][0]
            self.flops.append(dict(name=name, cell=cell, tap=tap.lower(), vm=vmn.lower(),
                                   clk=pm[ins[k][0]].lower(), tap_port=inp))
        self.vms = sorted({f["vm"] for f in self.flops})
        fcells = {f["cell"] for f in self.flops}
        self.sense = {}     # the flop's sense nodes, where its cell has nodes named ON and OP
        for c in fcells:
            body = " ".join(cells[c][1]).upper().split()
            self.sense[c] = ("on", "op") if "ON" in body and "OP" in body else None
        self.ndev = sum(len(self.devs[c]) for _, c, _, _ in self.inst) + len(self.top_devs)

    def draw(self, seed0, i):
        """{instance: {device: delvtrand}}: tdc_mismatch's draw function on this TDC's instances (a device of
        spice/tdc.sp's own level counts as one of the instance 'tdc')."""
        devs = dict(self.devs)
        inst = list(self.inst)
        if self.top_devs:
            devs["__top__"] = [n for n, _ in self.top_devs]
            inst.append(("tdc", "__top__", {}, -1))
        holder = type("Holder", (), {})()
        holder.inst = inst
        return mm.Tdc.draw(holder, devs, seed0, i)

    def netlist(self, dv, name="tdc_mm", flops=True):
        """The TDC as subcircuit NAME, each instance with its own delvtrand (without its flops: FLOPS False)."""
        lines = [f".subckt {name} {' '.join(self.ports)}"]
        byline = {x[3]: x for x in self.inst}
        toplines = dict((i, n) for n, i in self.top_devs)
        fnames = {f["name"] for f in self.flops}
        for i, ln in enumerate(self.body):
            if i in byline:
                iname, cell, _, _ = byline[i]
                if not flops and iname in fnames:
                    continue
                w = ln.split()
                nets, _ = _cell_of(w)
                lines.append(f"{w[0]} {' '.join(nets)} {cell}_mm " +
                             " ".join(f"dv_{d}={v:.6e}" for d, v in dv[iname].items()))
            elif i in toplines:
                lines.append(f"{ln} delvtrand={dv['tdc'][toplines[i]]:.6e}")
            else:
                lines.append(ln)
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


def logic_load():
    """The logic_load subcircuit, as spice/adpll.sp writes it."""
    text = ADPLL_SP.read_text()
    m = re.search(r"^\.subckt\s+logic_load\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise SimError("spice/adpll.sp: no subcircuit logic_load")
    return m.group(0) + "\n"


# ------------------------------------------------------------------ decks
def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def bench_lines(corner, tdc, tdc_text, ref_pts, div_pts, tdc_name="tdc_mm", qcaps=True):
    q = {f"Q{k}": f"q{k}" for k in range(32)}
    pmap = dict(REF="ref", DIVR="divr", DCO="dco", CAL="cal", VDD="vdd", VSS="0", **q)
    missing = [p for p in tdc.ports if p.upper() not in pmap]
    if missing:
        raise SimError(f"spice/tdc.sp: ports {missing} unknown to the bench")
    lines = [f"* {corner.name} (generated by benches/tdc_thresholds.py)", f".include {corner.header}",
             f".include {corner.netlist}", tdc.cells_mm, logic_load(), tdc_text] + OPTIONS
    lines += ["vdd vdd 0 {vdd}",
              "* REF_IN: a source through 200 ohm, 100 ps edges; the reference buffer as in spice/adpll.sp,",
              "* its REFB into the logic's load",
              f"vref refsrc 0 {pwl(ref_pts)}", "rref refsrc ref_in {200*rscale}",
              "xrefbuf ref_in ref refb vdd 0 refbuf", "xlogic refb vdd 0 logic_load",
              "* DIVR: a 15 ps source edge into the retime flop's output stage (4 + 4 fins), 2 fF on DIVR",
              f"vdv divg 0 {pwl(div_pts)}",
              "ndv_p divr divg vdd vdd pmos_lvt l=20n nfin=4", "ndv_n divr divg 0 0 nmos_lvt l=20n nfin=4",
              "cdivr divr 0 {2f*cscale}",
              "* DCO and CAL held low through 1-fin inverters",
              "vlow lowin 0 {vdd}",
              "ncp dco lowin vdd vdd pmos_lvt l=20n nfin=1", "ncn dco lowin 0 0 nmos_lvt l=20n nfin=1",
              "nkp cal lowin vdd vdd pmos_lvt l=20n nfin=1", "nkn cal lowin 0 0 nmos_lvt l=20n nfin=1",
              f"xt {' '.join(pmap[p.upper()] for p in tdc.ports)} {tdc_name}"]
    if qcaps:
        lines += [f"cq{k} q{k} 0 {{2f*cscale}}" for k in range(32)]
    return lines


def ref_src(t_rise, high=2e-9):
    return [(0, "0"), (t_rise, "0"), (t_rise + 100e-12, "{vdd}"), (t_rise + 100e-12 + high, "{vdd}"),
            (t_rise + 200e-12 + high, "0")]


def div_src(t_edge, high=1e-9):
    """The DIVR driver's input: falls (DIVR rises) at T_EDGE with a 15 ps edge."""
    pts = [(0, "{vdd}"), (t_edge, "{vdd}"), (t_edge + 15e-12, "0")]
    if high:
        pts += [(t_edge + 15e-12 + high, "0"), (t_edge + 30e-12 + high, "{vdd}")]
    return pts


def vm_deck(corner, tdc, dv):
    lines = bench_lines(corner, tdc, tdc.netlist(dv, "tdc_nf", flops=False), ref_src(1e-9), div_src(1e-9),
                        "tdc_nf", qcaps=False)
    # the logic load's state with REF_IN low as the operating point's first guess: at ff and -40 C the op
    # failed without it (gmin and source stepping, then the transient op: "timestep too small")
    lines += [".nodeset v(xlogic.rt)=0 v(xlogic.sw)={vdd}"]
    lines += [".control", "op"] + [f"print v(xt.{v})" for v in tdc.vms] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_vm(log, tdc):
    out = {}
    for v in tdc.vms:
        m = re.search(rf"^\s*v\(xt\.{re.escape(v)}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise SimError(f"VM's operating point: no v(xt.{v}) in the log")
        out[v] = float(m.group(1))
    return out


def probes(tdc, taps=False):
    p = ["v(ref)", "v(divr)"] + [f"v(xt.{v})" for v in tdc.vms] + [f"v(q{k})" for k in range(32)]
    if taps:
        p += sorted({f"v(xt.{f['tap']})" for f in tdc.flops}) + sorted({f"v(xt.{f['clk']})" for f in tdc.flops})
    else:
        for f in tdc.flops:
            s = tdc.sense[f["cell"]]
            if s:
                p += [f"v(xt.{f['name']}.{s[0]})", f"v(xt.{f['name']}.{s[1]})"]
    return p


def settle_deck(corner, tdc, tdc_text, vm0, lat_guess, tag):
    tstop = TS_REF + PERIOD
    lines = bench_lines(corner, tdc, tdc_text, ref_src(TS_REF), div_src(TS_REF + lat_guess + TS_DIV))
    lines.append(".ic " + " ".join(f"v(xt.{v})={x:.6f}" for v, x in vm0.items()))
    lines += [f".tran 100p {tstop:.6e} 0 {TMAX} uic", ".control", "set filetype=binary", "run",
              f"write {tag}.raw {' '.join(probes(tdc, taps=True))}", "linearize", f"write {tag}_state.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_deck(corner, tdc, tdc_text, ic, t_div, tstop):
    lines = bench_lines(corner, tdc, tdc_text, ref_src(TT_REF), div_src(t_div, high=0))
    lines += [".ic " + " ".join(f"v({n})={v:.6f}" for n, v in ic[j:j + 8]) for j in range(0, len(ic), 8)]
    pr = probes(tdc)
    lines += [f".tran 1p {tstop:.6e} 0 {TMAX}", ".control", "set filetype=binary",
              "save " + " ".join(pr), "run", f"write {{RAW}} {' '.join(pr)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ reading
def read_state(raw):
    """Every node voltage at the settle run's end: [(node, value)]."""
    data = Path(raw).read_bytes()
    head = data.partition(b"Binary:\n")[0].decode(errors="replace").split("\n")
    kinds = {}
    for i, line in enumerate(head):
        if line.startswith("Variables:"):
            for entry in head[i + 1:]:
                w = entry.split()
                if len(w) < 3:
                    break
                kinds[w[1].lower()] = w[2]
    w = read_raw(raw)
    out = []
    for name, kind in kinds.items():
        if kind != "voltage" or "#" in name or name in SRC_NODES:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        if node in SRC_NODES:
            continue
        out.append((node, float(w[name][-1])))
    return out


def first_after(x, t):
    x = x[x > t]
    return float(x[0]) if len(x) else None


# ------------------------------------------------------------------ one draw
class Draw:
    def __init__(self, bench, i):
        self.b, self.i = bench, i
        self.dv = bench.tdc.draw(bench.seed0, i)
        self.text = bench.tdc.netlist(self.dv)
        self.readings = [[] for _ in range(32)]     # (REF-to-DIVR time, Q)
        self.undecided = [[] for _ in range(32)]
        self.vm_before = []                          # VM less its DC value, 2 ps before each test's DIVR edge
        self.ntests = 0
        self.nround = 0
        self.waves = [{} for _ in range(32)]           # REF-to-DIVR time: the sense nodes' difference
        self.tdec_max = 0.0                             # the slowest decision seen in a test
        self.margin = 40e-12
        self.tries = [0] * 32                           # estimated placements that did not close a bracket
        self.shift = 0.0                             # measured less requested REF-to-DIVR time

    def run(self):
        b, c, ps = self.b, self.b.corner, 1e12
        self.vm0 = read_vm(b.run(vm_deck(c, b.tdc, self.dv), f"d{self.i}_vm"), b.tdc)
        b.run(settle_deck(c, b.tdc, self.text, self.vm0, b.lat_guess, f"d{self.i}_settle"), f"d{self.i}_settle")
        self.read_settle()
        self.ic = read_state(c.folder / f"d{self.i}_settle_state.raw")
        (c.folder / f"d{self.i}_settle_state.raw").unlink()
        print(f"tdc_thresholds: draw {self.i}: VM's DC value {self.fmt_vm(self.vm0)}; at the settled state "
              f"(4 ns after the settle run's REF edge) "
              f"{', '.join(f'{(self.vm_end[v] - self.vm0[v]) * 1e3:+.3f} mV' for v in self.vm0)} from it, "
              f"moving {', '.join(f'{self.vm_slope[v] * 1e3 * 1e-9:+.3f} mV/ns' for v in self.vm0)} over its "
              f"last 0.5 ns; {len(self.ic)} nodes held for the tests' operating point; settle run's code "
              f"{self.code0} at {self.d0 * ps:.2f} ps, aperture {self.aperture * ps:+.2f} ps, line step "
              f"{self.line_step * ps:.3f} ps, read time {self.t_read * ps:.1f} ps after DIVR", flush=True)
        priors = [self.c[k] + self.aperture for k in range(32)]
        self.round(priors)
        for r in range(2, MAXROUNDS + 1):
            pts = self.plan()
            if not pts:
                break
            self.round(pts)
        else:
            if self.plan():
                raise SimError(f"draw {self.i}: brackets not closed to {BRACKET * ps:.2f} ps after {MAXROUNDS} rounds: "
                               f"flops {[k for k in range(32) if not self.closed(k)]}")
        self.finish()
        return self

    @staticmethod
    def fmt_vm(d):
        return ", ".join(f"{k} {v * 1e3:.2f} mV" for k, v in d.items())

    def read_settle(self):
        b, c = self.b, self.b.corner
        w = read_raw(c.folder / f"d{self.i}_settle.raw")
        t, vdd = w["time"], c.vdd
        tr = first_after(crossings(t, w["v(ref)"], vdd / 2), TS_REF)
        td = first_after(crossings(t, w["v(divr)"], vdd / 2), TS_REF)
        if tr is None or td is None:
            raise SimError(f"draw {self.i}: settle run: no REF or DIVR edge")
        self.lat_ref = tr - TS_REF
        self.lat_div = td - (TS_REF + b.lat_guess + TS_DIV)
        self.d0 = td - tr
        cs = []
        for f in b.tdc.flops:
            x = first_after(crossings(t, w[f"v(xt.{f['tap']})"] - w[f"v(xt.{f['vm']})"], 0.0), tr - 20e-12)
            if x is None:
                raise SimError(f"draw {self.i}: settle run: the tap of {f['name']} never crosses VM")
            cs.append(x - tr)
        self.c = np.array(cs)
        self.line_step = (self.c[-1] - self.c[0]) / 31
        # the code read at the settle run's DIVR edge, and how long the flops took to decide
        tq = td + 400e-12
        q = [int(sample(t, w[f"v(q{k})"], tq) > vdd / 2) for k in range(32)]
        self.code0 = sum(q)
        n = self.code0
        if 0 < n < 32:
            self.aperture = self.d0 - 0.5 * (self.c[n - 1] + self.c[n])
        else:
            self.aperture = -35e-12
            print(f"tdc_thresholds: draw {self.i}: the settle run's code is {n} (saturated): aperture taken "
                  f"as -35 ps", flush=True)
        last = td
        for k in range(32):
            v = w[f"v(q{k})"]
            final = sample(t, v, tq)
            off = np.nonzero((np.abs(v - final) > 0.1 * vdd) & (t > td) & (t < tq))[0]
            if len(off):
                last = max(last, t[off[-1]])
        self.t_dec = last - td
        self.t_read = self.t_read0 = b.t_read_min + 1.5 * self.t_dec
        te = TS_REF + PERIOD
        self.vm_end, self.vm_slope = {}, {}
        for v in b.tdc.vms:
            x = w[f"v(xt.{v})"]
            self.vm_end[v] = float(sample(t, x, te))
            self.vm_slope[v] = float((sample(t, x, te) - sample(t, x, te - 0.5e-9)) / 0.5e-9)

    def test(self, d_req, tag):
        b, c = self.b, self.b.corner
        t_div = TT_REF + self.lat_ref + d_req - self.shift - self.lat_div
        tstop = t_div + self.lat_div + self.t_read
        deck = test_deck(c, b.tdc, self.text, self.ic, t_div, tstop).replace("{RAW}", f"{tag}.raw")
        b.run(deck, tag)
        raw = c.folder / f"{tag}.raw"
        w = read_raw(raw)
        if not b.keep:
            raw.unlink()
        t, vdd = w["time"], c.vdd
        tr = first_after(crossings(t, w["v(ref)"], vdd / 2), 0.0)
        td = first_after(crossings(t, w["v(divr)"], vdd / 2), 0.0)
        if tr is None or td is None:
            raise SimError(f"{tag}: no REF or DIVR edge")
        d = td - tr
        vmb = {v: float(sample(t, w[f"v(xt.{v})"], td - 2e-12)) - self.vm0[v] for v in b.tdc.vms}
        tq = t[-1]
        grid = td + np.arange(0.0, tq - td, 1e-12)
        out, waves, tdec = [], [], []
        for k, f in enumerate(b.tdc.flops):
            q = w[f"v(q{k})"]
            qv = float(sample(t, q, tq))
            ok = qv < 0.25 * vdd or qv > 0.75 * vdd
            band = np.nonzero((t > td) & (q > 0.25 * vdd) & (q < 0.75 * vdd))[0]
            tk = t[band[-1]] - td if len(band) else 0.0
            s = b.tdc.sense[f["cell"]]
            wave = None
            if s:
                # the sense nodes' difference, positive as Q = 1 (ON falls): its early part places the threshold
                dn = w[f"v(xt.{f['name']}.{s[1]})"] - w[f"v(xt.{f['name']}.{s[0]})"]
                ok &= abs(float(sample(t, dn, tq))) > 0.5 * vdd
                wave = sample(t, dn, grid)
                split = np.nonzero((t > td) & (np.abs(dn) > 0.5 * vdd))[0]
                tk = max(tk, t[split[0]] - td if len(split) else tq - td)
            out.append(int(qv > vdd / 2) if ok else None)
            waves.append(wave)
            tdec.append(tk)
        return d, d_req, vmb, out, waves, tdec

    def round(self, points):
        futs = []
        for p in points:
            self.ntests += 1
            tag = f"d{self.i}_t{self.ntests:03d}"
            futs.append(self.b.pool.submit(self.test, p, tag))
        res = [f.result() for f in futs]
        und = 0
        for d, d_req, vmb, q, waves, tdec in res:
            self.vm_before.append(vmb)
            for k in range(32):
                (self.readings if q[k] is not None else self.undecided)[k].append((d, q[k]))
                und += q[k] is None
                self.waves[k][d] = waves[k]
            self.tdec_max = max(self.tdec_max, max(tdec))
        self.shift = float(np.median([x[0] - x[1] for x in res])) if res else self.shift
        # the read time of later tests: the slowest decision seen so far and a margin, longer after an
        # undecided reading
        self.margin += 40e-12 if und else 0.0
        self.t_read = min(self.t_read0, self.tdec_max + self.margin) if not und else self.t_read + 40e-12
        self.nround += 1
        widths = [hi - lo for lo, hi, r, _ in map(self.bracket, range(32)) if r != 0]
        nopen = sum(1 for k in range(32) if not self.closed(k))
        print(f"tdc_thresholds: draw {self.i}: round {self.nround}: {len(points)} tests ({self.ntests} in all), "
              f"{nopen} brackets open, widest {max(widths) * 1e12 if widths else float('nan'):.3f} ps, "
              f"{32 - len(widths)} flops not yet seen to change; read time now {self.t_read * 1e12:.0f} ps after DIVR", flush=True)

    def bracket(self, k):
        """(lo, hi, direction, changes) of flop K's readings; lo or hi None where no change has been seen."""
        rd = sorted(self.readings[k])
        if not rd:
            return None, None, 0, 0
        qs = [q for _, q in rd]
        ch = [j for j in range(len(qs) - 1) if qs[j] != qs[j + 1]]
        if not ch:
            return (rd[-1][0], None, 0, 0) if qs[0] == 0 else (None, rd[0][0], 0, 0)
        return rd[ch[0]][0], rd[ch[-1] + 1][0], (1 if qs[ch[0]] == 0 else -1), len(ch)

    def closed(self, k):
        lo, hi, r, _ = self.bracket(k)
        return r != 0 and hi - lo <= BRACKET

    def plan(self):
        step = self.line_step
        pts = []
        for k in range(32):
            lo, hi, r, nch = self.bracket(k)
            if r != 0 and hi - lo <= BRACKET:
                continue
            if r == 0:
                prior = self.c[k] + self.aperture
                if lo is not None:
                    p = lo + step
                    if p - prior > 6 * step:
                        raise SimError(f"draw {self.i}: flop {k} reads 0 up to {lo * 1e12:.1f} ps, 6 steps past its prior")
                elif hi is not None:
                    p = hi - step
                    if prior - p > 6 * step:
                        raise SimError(f"draw {self.i}: flop {k} reads 1 down to {hi * 1e12:.1f} ps, 6 steps before its prior")
                else:
                    p = prior
            else:
                est = self.estimate(k, lo, hi) if ESTIMATE and r == 1 and nch == 1 and self.tries[k] < 2 else None
                if est is not None and hi - lo > 2 * PAIR:
                    # two tests PAIR either side of the estimate: one round closes the bracket if it holds
                    self.tries[k] += 1
                    for p in (est - PAIR, est + PAIR):
                        if lo + 0.02e-12 < p < hi - 0.02e-12:
                            pts.append((k, p))
                    continue
                p = 0.5 * (lo + hi)
                # an undecided reading near the middle: step aside so that the test decides
                for d, _ in self.undecided[k]:
                    if abs(d - p) < 0.03e-12:
                        p = d + 0.08e-12
            pts.append((k, p))
        # one test serves every flop whose bracket's middle half it falls in
        chosen = []
        for k, p in pts:
            lo, hi, r, _ = self.bracket(k)
            if r != 0 and any(lo + 0.25 * (hi - lo) <= q <= hi - 0.25 * (hi - lo) for q in chosen):
                continue
            if any(abs(q - p) < 0.02e-12 for q in chosen):
                continue
            chosen.append(p)
        return chosen

    def estimate(self, k, lo, hi):
        """Flop K's threshold between its readings at LO (0) and HI (1), from its sense nodes' difference in
        both tests at the first instant either reaches a tenth of the supply: the tap's ramp is the same in
        every test, so early in the decision the difference grows with the REF-to-DIVR time's distance from
        the threshold, alike on both sides (None: no sense nodes, or the two do not part that way)."""
        a, b = self.waves[k].get(lo), self.waves[k].get(hi)
        if a is None or b is None:
            return None
        n = min(len(a), len(b))
        a, b = a[:n], b[:n]
        big = np.nonzero(np.maximum(np.abs(a), np.abs(b)) > 0.1 * self.b.corner.vdd)[0]
        if not len(big):
            return None
        j = big[0]
        if not (a[j] < 0 < b[j]):
            return None
        return lo + (hi - lo) * (-a[j]) / (b[j] - a[j])

    def finish(self):
        d, dirs, widths, nonmono = [], [], [], []
        for k in range(32):
            lo, hi, r, nch = self.bracket(k)
            d.append(0.5 * (lo + hi))
            dirs.append(r)
            widths.append(hi - lo)
            if nch > 1:
                nonmono.append(k)
        self.d, self.dirs, self.widths, self.nonmono = d, dirs, np.array(widths), nonmono
        self.step, self.dnl, self.missing, self.sat = mm.code_dnl(d, dirs)
        if not self.dnl:
            raise SimError(f"draw {self.i}: no code decoded")
        self.range = max(d) - min(d)
        self.wrong = [k for k in range(32) if dirs[k] == -1]


# ------------------------------------------------------------------ the bench
class Bench:
    def __init__(self, corner, seed0, workers, keep):
        self.corner, self.seed0, self.keep = corner, seed0, keep
        self.tdc = TdcNet(corner.netlist.read_text())
        self.pool = ThreadPoolExecutor(workers)
        self.lock = threading.Lock()
        self.walls, self.failed = {}, threading.Event()
        self.lat_guess = 0.0
        self.t_read_min = 30e-12

    def run(self, deck, name):
        if self.failed.is_set():
            raise SimError(f"{name}: not run, another run failed")
        try:
            log, wall = self.corner.run(deck, name)
        except SimError:
            self.failed.set()
            self.corner.stop_all()
            raise
        with self.lock:
            self.walls[name] = wall
        return log


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    global TMAX, ESTIMATE
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], epilog=USAGE,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None, help="by hand: tt, ss or ff (signoff gives it)")
    ap.add_argument("--temp", type=float, default=None, help="by hand: the temperature, C (the corner's own when unset)")
    ap.add_argument("--out", default=None, help="by hand: the run folder")
    ap.add_argument("--draws", default=None, help=f"draws to run, e.g. 0,3 (default {','.join(map(str, DRAWS))})")
    ap.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    ap.add_argument("--tmax", default=TMAX, help=f"maximum time step (default {TMAX})")
    ap.add_argument("--keep", action="store_true", help="keep the tests' raw files")
    ap.add_argument("--estimate", action="store_true", help="later rounds test 0.1 ps either side of the threshold "
                    "that the sense nodes' early difference places (trial; bisection by default)")
    args = ap.parse_args()
    TMAX = args.tmax

    ESTIMATE = args.estimate
    start = time.time()
    if os.environ.get("SIGNOFF_HEADER") and args.corner is None:
        corner = Corner()
    else:
        corner = Corner(args.corner or "tt", Path(args.out or ROOT / "build/runs/tdc_thresholds").resolve())
        if args.temp is not None:
            corner.temp = args.temp
            text = re.sub(r"^\.temp .*$", f".temp {args.temp}", corner.header.read_text(), flags=re.M)
            corner.header.write_text(text)
            corner.name = f"{corner.name} at {args.temp:g} C"
    seed0 = int(os.environ.get("SIGNOFF_SEED") or 1)
    draws = [int(x) for x in args.draws.split(",")] if args.draws else list(DRAWS)
    ps = 1e12
    try:
        bench = Bench(corner, seed0, args.workers, args.keep)
        tdc = bench.tdc
        print(f"tdc_thresholds: corner {corner.name} ({corner.vdd} V, {corner.temp:g} C), run folder "
              f"{corner.folder}; schematic (leaf cells' transistors with wire loads); delvtrand sigma "
              f"{mm.SIGMA_V * 1e3:.0f} mV on each of the TDC's {tdc.ndev} devices ({len(tdc.inst)} instances of "
              f"{', '.join(sorted(tdc.devs))}), draws {draws} of SIGNOFF_SEED {seed0} (tdc_mismatch's); "
              f"VM nets {', '.join(tdc.vms)}; flops read by Q"
              f"{' and their sense nodes ON/OP' if any(tdc.sense.values()) else ''}; maximum step {TMAX}; "
              f"{args.workers} ngspice runs at once", flush=True)
        threads = ThreadPoolExecutor(len(draws))
        futs = {i: threads.submit(lambda i=i: Draw(bench, i).run()) for i in draws}
        res = {i: f.result() for i, f in futs.items()}
    except SimError as err:
        print(f"tdc_thresholds: FAILED at {corner.name}: {err}", file=sys.stderr)
        return 1
    worst = (-1.0, None, None)
    for i, r in sorted(res.items()):
        c, v = max(r.dnl.items(), key=lambda kv: abs(kv[1]))
        if abs(v) > worst[0]:
            worst = (abs(v), i, c)
        vmb = np.array([[x[v] for v in tdc.vms] for x in r.vm_before]) * 1e3
        und = sum(len(u) for u in r.undecided)
        tw = sum(x for k, x in bench.walls.items() if k.startswith(f"d{i}_"))
        print(f"tdc_thresholds: draw {i}: step {r.step * ps:.3f} ps, range {r.range * ps:.2f} ps, worst DNL "
              f"{v:+.3f} LSB at code {c}, DNL sigma {np.std(list(r.dnl.values())):.3f} LSB, wrong-way flops "
              f"{r.wrong or 'none'}, flops changing more than once {r.nonmono or 'none'}, missing codes "
              f"{r.missing or 'none'}, ends {r.sat}; {r.ntests} tests, widest bracket {r.widths.max() * ps:.3f} ps, "
              f"undecided readings {und}; VM 2 ps before the tests' DIVR edges {vmb.min():+.2f} to "
              f"{vmb.max():+.2f} mV from its DC value; ngspice wall {tw:.0f} s summed over its runs")
        print(f"tdc_thresholds: draw {i}: thresholds ps (flop: bracket middle, width; prior):")
        for k0 in range(0, 32, 8):
            print("tdc_thresholds:   " + "  ".join(
                f"{k:2d}: {r.d[k] * ps:7.2f} {r.widths[k] * ps:.2f} ({(r.c[k] + r.aperture) * ps:7.2f})"
                for k in range(k0, k0 + 8)))
        print(f"tdc_thresholds: draw {i}: DNL by code: " + " ".join(f"{c}:{x:+.2f}" for c, x in sorted(r.dnl.items())))
    wall, cpu = time.time() - start, cpu_children()
    print(f"dnl_lsb = {worst[0]:.4f}")
    print(f"dnl_worst_draw = {worst[1]}")
    print(f"dnl_worst_code = {worst[2]}")
    print(f"step_ps = {np.mean([r.step for r in res.values()]) * ps:.4f}")
    print(f"range_ps = {min(r.range for r in res.values()) * ps:.3f}")
    print(f"wrong_way_flops = {sum(len(r.wrong) for r in res.values())}")
    print(f"widest_bracket_ps = {max(r.widths.max() for r in res.values()) * ps:.4f}")
    print(f"tests = {sum(r.ntests for r in res.values())}")
    print(f"tdc_thresholds_wall_s = {wall:.1f}")
    print(f"tdc_thresholds_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
