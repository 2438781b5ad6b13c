#!/usr/bin/env python3
"""Bench `tdc_mismatch`: the TDC's DNL under device mismatch, ten fixed seeds (architecture sections 3 and 6).

ASAP7 ships no mismatch models, so the bench draws its own: every BSIM-CMG device of the TDC (the 33 line
stages, the 32 sense-amplifier flops, both clock muxes and the clock buffer: 640 devices; the VM reference
is a resistor divider, no device) gets the instance parameter delvtrand, drawn from a normal distribution
of sigma 12 mV (the house's figure for one device, whatever its size). Each device has its own value, per
instance and not per subcircuit definition: the cells saff, tdc_stage, tdc_vm, calmux and tdc_ckbuf are
copied from the corner's netlist as saff_mm, ..., tdc_ckbuf_mm, whose every device reads
`delvtrand={dv_<device>}` (a cell with no device is copied as it is), and the copy of spice/tdc.sp
(made from the file itself, so a change there is what gets measured) passes each instance its own
dv_<device> values.
The draws: SIGNOFF_SEED (1 when unset) and the draw number i = 0..9 name ten fixed seeds; device P (its
path in the TDC, e.g. xf9.n2) in draw i gets numpy's PCG64 seeded with (SIGNOFF_SEED, i, crc32(P)), so a
device keeps its value whatever else the netlist holds. The reference buffer and the bench's own drivers
are nominal (their mismatch moves every bin alike).

Per draw, at the corner of $SIGNOFF_HEADER / $SIGNOFF_NETLIST (schematic: the leaf cells' transistors with
their wire loads), an edge run and two or three flop scans, one ngspice thread each, at most two at once:
  edge   the reference buffer and the TDC with its real neighbours (REF_IN from a source through 200 ohm
         with 100 ps edges; DIVR from a 20 ps edge through 1 kohm into a 4-fin inverter, the retime flop's
         output stage; DCO and CAL held low through 1-fin inverters; each Q into a wire load). DIVR clocks
         the flops once before REF's edge (every flop must read 0) and once after the edge has left the
         line (every flop must read 1). From the edge: each tap's crossing of VM, c_k (from REF's
         crossing of mid-rail), the tap's slew there, s_k, and each flop's clock arrival, a_k (its clock
         pin's mid-rail crossing after DIVR's).
  flops1, flops2 (, ...): each flop's own offset. The draw's VM reference with its CVM, its clock mux and
         clock buffer and its 32 flops, connected as in spice/tdc.sp (a flop whose instance line swaps tap and VM is run
         swapped); each flop's tap input is driven by a nominal 3 + 3-fin inverter (a line stage's second
         inverter) from an 8 ps source edge through 1 kohm and loaded by a nominal line stage (the next
         stage), so it sees a tap's edge (both slews are printed). The clock: DIVR's 4-fin inverter into
         the clock mux and the clock buffer, as in the TDC. Each cycle moves each tap's crossing of VM against the clock's: the
         first draw scans 11 positions 4 ps apart, the others 7 positions 3 ps apart about the first
         draw's median; later scans put 3 positions inside each flop's bracket (a quarter apart) until
         every bracket is at most 1.1 ps wide (the scans near a decision are the slow part: a latch near metastability makes
         the simulator take steps of a fraction of a picosecond). tau_k, the crossing's time after the
         clock pin's at which flop k's decision changes (the middle of its bracket), with the slew s'_k of
         its driven input, gives the flop's input offset for a tap's edge, Vos_k = -s'_k (tau_k - median
         tau): the static offset and the mismatch of the flop's sampling instant together (positive: the
         flop needs its tap further up), printed also as the spread of tau in ps.
The threshold of flop k, as a REF-to-DIVR time (DIVR's mid-rail crossing after REF's):
    d_k = c_k + Vos_k / s_k - a_k - median tau,
the tap's crossing plus the offset over its own slew less the clock's arrival. The logic reads the count
of ones (rtl/tdc_decode.sv), so code c (1..31) spans the c-th gap between the sorted thresholds; the step
is the mean over the linear range, (d_max - d_min) / 31, and DNL_c = span_c / step - 1. A flop that
decides the wrong way (it reads 1 before its tap passes and 0 after, e.g. its inputs swapped) makes the
count go back at its threshold: the two codes around it are then read on two separate intervals, and a
code's span runs from the first to the last time at which it is read, so such a bubble shows as a DNL of
about 2 LSB. A code never read counts as a DNL of -1; codes read beyond the line's ends (saturation) are
not in the linear range.

Prints (each "name = number"): dnl_lsb (the worst |DNL| over all draws and codes), dnl_worst_seed,
dnl_worst_code, dnl_sigma_lsb (over all codes of all draws), step_ps (mean over the draws), wrong_way_flops
(over all draws), offset_sigma_mv and decision_sigma_ps (the flops' tau about each draw's median),
tdc_mismatch_wall_s and tdc_mismatch_cpu_s (ngspice's, the bench's children); and a line per draw. It
exits non-zero when a simulation fails (spicerun reads each log: ngspice on ASAP7 may abort with exit 0),
when a measurement is missing, or when a flop's decision can't be placed.

By hand: python3 benches/tdc_mismatch.py --corner tt [--out DIR] [--seeds 0,3] [--temp -40]
The ramp check (make tdc-ramp-seed): python3 benches/tdc_mismatch.py --corner tt --ramp-seed 0 --out DIR
runs the draw's three runs and then the full ramp of the tdc bench's kind on the same draw: REF-to-DIVR
times stepped by a quarter of the step through the whole line, then three more times inside each flop's
bracket (two interleaved runs side by side each time, each opening with RAMP_LEAD cycles it does not
read), and checks the sum above against those edges; it prints VM before the read cycles' clock edges.

The decks' start: the flop scans from their operating point, VM settled; the edge run and the ramp, whose
operating point is not found at ff (-40 C), from uic with VM at the draw's DC value (head(); design
notes, the TDC under mismatch, failure 9). The bench prints VM against its DC value before every clock edge.

Known misses of this bench (written down, not hidden): its sum does not agree with the full ramp, and it
reads under it. `make tdc-ramp-seed` (tt, with the fine pass) FAILED its check on draw 0 (run
build/mm/ramp_tt_d0, 21 Dec: the ramp 0.356 LSB against the bench's 0.247, edges 1.13 ps apart at worst against 0.81 ps) and on
draw 4 (run build/hmm/ramp_tt_d4, 22 Dec: 0.373 against 0.294, 1.14 ps against 0.79 ps); lead-in cycles on
the ramp changed no edge by more than 0.02 ps. The scans' VM sits 9 to 11 mV above its DC value before their
clock edges (the ramp's 3 mV), and scans fine enough to tell the flops apart read their spread a third
under the ramp's (design notes, the TDC under mismatch, attempts at the ramp's agreement). The figure is
therefore not a bound.
"""
import argparse
import os
import re
import resource
import sys
import threading
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import ROOT, Corner, SimError, crossings, read_raw, sample  # noqa: E402

SIGMA_V = 0.012          # delvtrand sigma, every device (known.md: the house's 12 mV)
NDRAWS = 10
WORKERS = 3              # ngspice runs at once inside the bench: its fault reruns it at three corners at once after the rows
CELLS = ("saff", "tdc_stage", "tdc_vm", "calmux", "tdc_ckbuf")
TDC_SP = ROOT / "spice/tdc.sp"
OPTIONS = [".options method=trap",
           "* the tdc bench's options (at ff its ramp stopped on 'timestep too small' without them)",
           ".options reltol=2e-3 rshunt=1e10"]
TMAX = "2p"              # the house's maximum time step
# flops runs: cycle length, the first clock edge, the scans
CYC = 220e-12           # a decision, the tap's return and the flop's precharge
T1 = 300e-12            # the first clock edge
TAP_HIGH = 90e-12       # the driven tap's high time in each cycle
SCAN1 = np.arange(-9.0, 9.01, 3.0) * 1e-12      # the other draws' first scan: 7 positions about draw 0's median
NFINE = 3               # positions inside each flop's bracket in a later scan (near a decision the simulator crawls)
FINE_S = 1.1e-12        # scans go on (at most MAXPASS) until every flop's bracket is this narrow
MAXPASS = 4
# the edge run: DIVR before REF's edge (every flop reads 0), REF's edge, DIVR after the line's end
TE_DIV1, TE_REF, TE_DIV2, TE_STOP = 0.40e-9, 0.65e-9, 1.15e-9, 1.34e-9
RAMP_GRID_LSB = 0.25     # the ramp check's REF-to-DIVR grid, in steps
RAMP_LEAD = 4            # lead-in cycles before the ramp's first read one (they moved no edge over 0.02 ps)


# ------------------------------------------------------------------ netlists
def _join(text):
    return re.sub(r"\n\+", " ", text)


def subckts(text):
    """{name: (ports, body lines)} of the .subckt blocks in TEXT (continuations joined)."""
    out, cur = {}, None
    for line in _join(text).split("\n"):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
            out[cur] = ([p for p in w[2:] if "=" not in p], [])
        elif w[0].lower().startswith(".ends"):
            cur = None
        elif cur:
            out[cur][1].append(line.strip())
    return out


def mm_cells(netlist_text):
    """saff_mm, tdc_stage_mm, tdc_vm_mm, calmux_mm, tdc_ckbuf_mm: the corner's cells with a delvtrand parameter
    on every device (a cell without devices, such as the divider tdc_vm, copied as it is); returns (text,
    {cell: [device names]})."""
    cells = subckts(netlist_text)
    text, devs = ["* cells with per-instance delvtrand (generated by benches/tdc_mismatch.py)"], {}
    for c in CELLS:
        if c not in cells:
            raise SimError(f"cell {c} is not in the corner's netlist")
        ports, body = cells[c]
        names = [ln.split()[0].lower() for ln in body if ln[0] in "nN"]
        if not names and not any(ln[0] in "rRcC" for ln in body):
            raise SimError(f"cell {c}: empty")
        devs[c] = names
        text.append(f".subckt {c}_mm {' '.join(ports)} " + " ".join(f"dv_{n}=0" for n in names))
        for ln in body:
            if ln[0] in "nN":
                ln += f" delvtrand={{dv_{ln.split()[0].lower()}}}"
            text.append(ln)
        text.append(f".ends {c}_mm")
    return "\n".join(text) + "\n", devs


class Tdc:
    """spice/tdc.sp read for its structure: ports, instances, the flops' connections."""

    def __init__(self, netlist_text):
        sc = subckts(TDC_SP.read_text())
        if "tdc" not in sc:
            raise SimError("spice/tdc.sp: no subcircuit tdc")
        self.ports, self.body = sc["tdc"]
        cellports = {c: p for c, (p, _) in subckts(netlist_text).items() if c in CELLS}
        self.inst = []      # (name, cell, {port: net}, line index)
        for i, ln in enumerate(self.body):
            w = ln.split()
            if w[0][0] in "xX":
                nets = [x for x in w[1:] if "=" not in x]
                cell = nets[-1].lower()
                if cell in CELLS:
                    self.inst.append((w[0].lower(), cell, dict(zip(cellports[cell], nets[:-1])), i))
        flops = [x for x in self.inst if x[1] == "saff"]
        stages = [x for x in self.inst if x[1] == "tdc_stage"]
        vm = [x for x in self.inst if x[1] == "tdc_vm"]
        if len(vm) != 1 or len(flops) != 32:
            raise SimError("spice/tdc.sp: expected one VM reference (tdc_vm) and 32 flops")
        self.vm_inst = vm[0]
        self.vm = vm[0][2]["VM"]
        line_out = {x[2]["OUT"].upper() for x in stages}
        qports = [p for p in self.ports if re.fullmatch(r"Q\d+", p, re.I)]
        order = {p.upper(): int(p[1:]) for p in qports}
        self.flops = [None] * 32
        for f in flops:
            k = order.get(f[2]["Q"].upper())
            if k is None:
                raise SimError(f"spice/tdc.sp: flop {f[0]} drives no Q port")
            a, b = f[2]["INP"], f[2]["INN"]
            if a.upper() in line_out and b.upper() == self.vm.upper():
                tap, swapped = a, False
            elif b.upper() in line_out and a.upper() == self.vm.upper():
                tap, swapped = b, True
            else:
                raise SimError(f"spice/tdc.sp: flop {f[0]} compares neither a tap with VM nor VM with a tap")
            self.flops[k] = dict(name=f[0], tap=tap, clk=f[2]["CLK"], swapped=swapped, q=f[2]["Q"])
        clk = {f["clk"].upper() for f in self.flops}
        cb = [x for x in self.inst if x[1] == "tdc_ckbuf" and x[2]["Y"].upper() in clk]
        if len(clk) != 1 or len(cb) != 1:
            raise SimError("spice/tdc.sp: expected one clock buffer (tdc_ckbuf) driving the flops' one clock net")
        self.clock_buf = cb[0]
        cm = [x for x in self.inst if x[1] == "calmux" and x[2]["Y"].upper() == cb[0][2]["A"].upper()]
        if len(cm) != 1:
            raise SimError("spice/tdc.sp: expected one clock mux driving the clock buffer")
        self.clock_mux = cm[0]
        self.caps_vm = [ln for ln in self.body if ln[0] in "cC" and self.vm.upper() in
                        [x.upper() for x in ln.split()[1:3]]]

    def draw(self, devs, seed0, i):
        """{instance: {device: delvtrand}} for draw I."""
        out = {}
        for name, cell, _, _ in self.inst:
            out[name] = {}
            for d in devs[cell]:
                path = f"{name}.{d}"
                rng = np.random.default_rng([seed0, i, zlib.crc32(path.encode())])
                out[name][d] = float(rng.normal(0.0, SIGMA_V))
        return out

    def netlist(self, dv):
        """The TDC as subcircuit tdc_mm, each instance with its own delvtrand values."""
        lines = [f".subckt tdc_mm {' '.join(self.ports)}"]
        byline = {x[3]: x for x in self.inst}
        for i, ln in enumerate(self.body):
            if i in byline:
                name, cell, _, _ = byline[i]
                w = ln.split()
                nets = [x for x in w[1:] if "=" not in x][:-1]
                lines.append(f"{w[0]} {' '.join(nets)} {cell}_mm " +
                             " ".join(f"dv_{d}={v:.6e}" for d, v in dv[name].items()))
            else:
                lines.append(ln)
        lines.append(".ends tdc_mm")
        return "\n".join(lines) + "\n"


def params(dv):
    return " ".join(f"dv_{d}={v:.6e}" for d, v in dv.items())


# ------------------------------------------------------------------ decks
def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def ref_points(edges, highs):
    """REF_IN: 100 ps edges, rising at each of EDGES, high for HIGHS."""
    pts = [(0, "0")]
    for t, h in zip(edges, highs):
        pts += [(t, "0"), (t + 100e-12, "{vdd}"), (t + 100e-12 + h, "{vdd}"), (t + 200e-12 + h, "0")]
    return pts


def inv_points(edges, high):
    """The source of an inverter whose output rises at each of EDGES (20 ps edge), high for HIGH."""
    pts = [(0, "{vdd}")]
    for t in edges:
        pts += [(t, "{vdd}"), (t + 20e-12, "0"), (t + 20e-12 + high, "0"), (t + 40e-12 + high, "{vdd}")]
    return pts


def head(corner, title, cells_mm, vm_ic=None):
    """The deck's first lines, the supply at its value from the start. VM, tdc_vm's divider (5 kohm) on its
    100 fF, settles with a time constant of about 0.6 ns at ss; in the TDC at work it has had microseconds to
    settle, and a deck started from 0 V scanned the flops against a VM still rising (design notes, the TDC
    under mismatch, failures 7 and 9). So a flop scan starts from its operating point: each Q held at 0 for
    it (.ic: the hold latches are bistable) and gmin stepping off (at ff, -40 C, it fails on these decks and
    source stepping alone converges in about a second). The decks with the line (VM_IC = (node, value): the
    edge run and the ramp), whose operating point no method found on every draw at ff, start from uic with VM
    at the draw's DC value (vm_dc); the flops' nodes charging from 0 V then lift VM by some mV (the bench prints
    VM against its DC value at REF's edge and before each clock edge)."""
    lines = [f"* {title} (generated by benches/tdc_mismatch.py)", f".include {corner.header}",
             f".include {corner.netlist}", cells_mm] + OPTIONS + ["vdd vdd 0 {vdd}"]
    if vm_ic is not None:
        lines.append(f".ic v({vm_ic[0]})={vm_ic[1]:.6f}")
    else:
        lines += [".options gminsteps=0", ".ic " + " ".join(f"v(q{k})=0" for k in range(32))]
    return lines


def vm_dc_deck(corner, cells_mm, vi, dv):
    """The operating point of the draw's VM reference alone (VM drives only gates and CVM: its DC value is
    the reference cell's own)."""
    return "\n".join([f"* tdc_mismatch: VM's DC value at {corner.name} (generated by benches/tdc_mismatch.py)",
                      f".include {corner.header}", f".include {corner.netlist}", cells_mm,
                      "vdd vdd 0 {vdd}", f"xvm vm vdd 0 tdc_vm_mm {params(dv[vi[0]])}",
                      ".control", "op", "print v(vm)", ".endc", ".end"]) + "\n"


def read_vm_dc(log):
    m = re.search(r"^\s*v\(vm\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise SimError("VM's operating point: no v(vm) in the log")
    return float(m.group(1))


def tdc_bench_lines(tdc_text, ref_edges, ref_highs, divr_edges):
    """The reference buffer and the mismatched TDC with their real neighbours (see the module's text)."""
    q = " ".join(f"q{k}" for k in range(32))
    lines = [tdc_text,
             f"vref refsrc 0 {_pwl(ref_points(ref_edges, ref_highs))}", "rref refsrc ref_in {200*rscale}",
             "xrefbuf ref_in ref refb vdd 0 refbuf",
             "* REFB into the logic's clock root (a 2-fin inverter)",
             "nlk_p refb_root refb vdd vdd pmos_lvt l=20n nfin=2",
             "nlk_n refb_root refb 0 0 nmos_lvt l=20n nfin=2", "clk_root refb_root 0 {wire*cscale}",
             "* DIVR: a 20 ps source edge through 1 kohm into the retime flop's 4-fin output inverter",
             f"vdv divsrc 0 {_pwl(inv_points(divr_edges, 150e-12))}", "rdv divsrc divg {1k*rscale}",
             "cdvg divg 0 {2f*cscale}",
             "ndv_p divr divg vdd vdd pmos_lvt l=20n nfin=4", "ndv_n divr divg 0 0 nmos_lvt l=20n nfin=4",
             "cdivr divr 0 {wire*cscale}",
             "* DCO and CAL held low through 1-fin inverters (a tap buffer's and a code buffer's output)",
             "rdco dcos vdd {1k*rscale}", "ncp dco dcos vdd vdd pmos_lvt l=20n nfin=1",
             "ncn dco dcos 0 0 nmos_lvt l=20n nfin=1",
             "rcal cals vdd {1k*rscale}", "nkp cal cals vdd vdd pmos_lvt l=20n nfin=1",
             "nkn cal cals 0 0 nmos_lvt l=20n nfin=1",
             f"xt ref divr dco cal {q} vdd 0 tdc_mm"]
    lines += [f"cq{k} q{k} 0 {{wire*cscale}}" for k in range(32)]
    return lines


def edge_deck(corner, tdc, cells_mm, tdc_text, raw, vm0):
    lines = head(corner, f"tdc_mismatch edge run at {corner.name}", cells_mm, (f"xt.{tdc.vm.lower()}", vm0))
    lines += tdc_bench_lines(tdc_text, [TE_REF], [2e-9], [TE_DIV1, TE_DIV2])
    nets = {f"v(xt.{f['tap'].lower()})" for f in tdc.flops} | {f"v(xt.{f['clk'].lower()})" for f in tdc.flops}
    probes = ["v(ref)", "v(divr)", f"v(xt.{tdc.vm.lower()})"] + sorted(nets) + [f"v(q{k})" for k in range(32)]
    lines += [f".tran 1p {TE_STOP:.6e} 0 {TMAX} uic", ".control", "set filetype=binary", "run",
              f"write {raw} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flops_deck(corner, tdc, cells_mm, dv, sched, tag):
    """The draw's VM reference, clock mux, clock buffer and 32 flops; flop k's tap input driven by a nominal stage whose
    source edge starts at the times SCHED[k] (one per cycle)."""
    ncyc = len(sched[0])
    ck_edges = [T1 + j * CYC for j in range(ncyc)]
    vi = tdc.vm_inst
    lines = head(corner, f"tdc_mismatch flop offsets ({tag}) at {corner.name}", cells_mm)
    lines += ["* the VM reference and its decoupling, as in spice/tdc.sp",
              f"xvm vm vdd 0 tdc_vm_mm {params(dv[vi[0]])}"]
    for ln in tdc.caps_vm:
        w = ln.split()
        nodes = ["vm" if x.upper() == tdc.vm.upper() else ("0" if x.upper() == "VSS" else x) for x in w[1:3]]
        lines.append(f"{w[0]}_b {nodes[0]} {nodes[1]} {' '.join(w[3:])}")
    m = tdc.clock_mux
    lines += ["* the clock mux: DIVR in (from the retime flop's 4-fin output), its other input and CAL low",
              f"vdv divsrc 0 {_pwl(inv_points(ck_edges, 110e-12))}", "rdv divsrc divg {1k*rscale}",
              "cdvg divg 0 {2f*cscale}",
              "ndv_p divr divg vdd vdd pmos_lvt l=20n nfin=4", "ndv_n divr divg 0 0 nmos_lvt l=20n nfin=4",
              "cdivr divr 0 {wire*cscale}",
              "rbs bs vdd {1k*rscale}", "nbp blo bs vdd vdd pmos_lvt l=20n nfin=1",
              "nbn blo bs 0 0 nmos_lvt l=20n nfin=1",
              "rcal cals vdd {1k*rscale}", "nkp cal cals vdd vdd pmos_lvt l=20n nfin=1",
              "nkn cal cals 0 0 nmos_lvt l=20n nfin=1"]
    amap = {"A": "divr", "B": "blo", "S": "cal", "Y": "ck", "VDD": "vdd", "VSS": "0"}
    order = ["A", "B", "S", "Y", "VDD", "VSS"]
    # the mux's A input is the TDC's DIVR port in spice/tdc.sp; keep the instance's own order of A and B
    if m[2]["A"].upper() != "DIVR":
        amap["A"], amap["B"] = "blo", "divr"
    amap["Y"] = "ckm"
    lines.append(f"xmc {' '.join(amap[p] for p in order)} calmux_mm {params(dv[m[0]])}")
    lines += ["* the clock buffer, as in spice/tdc.sp", f"xcb ckm ck vdd 0 tdc_ckbuf_mm {params(dv[tdc.clock_buf[0]])}"]
    for k, f in enumerate(tdc.flops):
        inp, inn = ("vm", f"tp{k}") if f["swapped"] else (f"tp{k}", "vm")
        src = [(0, "{vdd}")]     # the driver inverts: its input falls, the tap rises
        for t in sched[k]:
            src += [(t, "{vdd}"), (t + 8e-12, "0"), (t + 8e-12 + TAP_HIGH, "0"), (t + 16e-12 + TAP_HIGH, "{vdd}")]
        lines += [f"* flop {k} ({f['name']}{', inputs swapped' if f['swapped'] else ''})",
                  f"vs{k} s{k} 0 {_pwl(src)}", f"rs{k} s{k} i{k} {{1k*rscale}}",
                  f"nd{k}p tp{k} i{k} vdd vdd pmos_lvt l=20n nfin=3",
                  f"nd{k}n tp{k} i{k} 0 0 nmos_lvt l=20n nfin=3",
                  f"cd{k} tp{k} 0 {{wire*cscale}}",
                  f"xl{k} tp{k} ml{k} ol{k} vdd 0 tdc_stage",
                  f"xf{k} {inp} {inn} ck q{k} vdd 0 saff_mm {params(dv[f['name']])}",
                  f"cq{k} q{k} 0 {{wire*cscale}}"]
    tstop = T1 + ncyc * CYC
    probes = ["v(vm)", "v(ck)"] + [f"v(tp{k})" for k in range(32)] + [f"v(q{k})" for k in range(32)]
    lines += [f".tran 1p {tstop:.6e} 0 {TMAX}", ".control", "set filetype=binary", "run",
              f"write {tag}.raw {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ measurements
def _first_after(x, t):
    x = x[x > t]
    return x[0] if len(x) else None


def read_edge(corner, tdc, raw):
    w = read_raw(raw)
    t, vdd = w["time"], corner.vdd
    vm = w[f"v(xt.{tdc.vm.lower()})"]
    tr = _first_after(crossings(t, w["v(ref)"], vdd / 2), TE_REF - 30e-12)
    dvx = crossings(t, w["v(divr)"], vdd / 2)
    d1, d2 = _first_after(dvx, TE_DIV1 - 10e-12), _first_after(dvx, TE_DIV2 - 10e-12)
    if tr is None or d1 is None or d2 is None:
        raise SimError("edge run: REF or DIVR edge missing")
    before = [sample(t, w[f"v(q{k})"], TE_REF - 10e-12) > vdd / 2 for k in range(32)]
    after = [sample(t, w[f"v(q{k})"], TE_STOP - 5e-12) > vdd / 2 for k in range(32)]
    c, s, a = [], [], []
    for k, f in enumerate(tdc.flops):
        v = w[f"v(xt.{f['tap'].lower()})"] - vm
        x = _first_after(crossings(t, v, 0.0, rising=True), tr - 20e-12)
        if x is None:
            raise SimError(f"edge run: tap of flop {k} never crosses VM")
        c.append(x - tr)
        s.append((np.interp(x + 1e-12, t, v) - np.interp(x - 1e-12, t, v)) / 2e-12)
        ck = _first_after(crossings(t, w[f"v(xt.{f['clk'].lower()})"], vdd / 2), d2)
        if ck is None:
            raise SimError(f"edge run: no clock edge at flop {k}")
        a.append(ck - d2)
    return dict(c=np.array(c), s=np.array(s), a=np.array(a), before=before, after=after,
                vm=float(np.interp(tr, t, vm)), vm_div=[float(np.interp(x - 2e-12, t, vm)) for x in (d1, d2)],
                r0=tr - TE_REF, dv0=d2 - TE_DIV2)


def read_flops(corner, raw, ncyc):
    """Per flop and cycle: tau (the tap input's VM crossing after the clock's), its slew, the decision."""
    tag = raw.stem
    w = read_raw(raw)
    t, vdd = w["time"], corner.vdd
    ckx = crossings(t, w["v(ck)"], vdd / 2)
    cks = [_first_after(ckx, T1 + j * CYC - 5e-12) for j in range(ncyc)]
    if any(x is None for x in cks):
        raise SimError(f"{tag}: a clock edge is missing")
    tau = np.full((32, ncyc), np.nan)
    slew = np.full((32, ncyc), np.nan)
    q = np.zeros((32, ncyc), dtype=int)
    for k in range(32):
        v = w[f"v(tp{k})"] - w["v(vm)"]
        xs = crossings(t, v, 0.0, rising=True)
        for j in range(ncyc):
            lo = T1 + j * CYC - 0.45 * CYC
            x = xs[(xs > lo) & (xs < lo + 0.9 * CYC)]
            if len(x) != 1:
                raise SimError(f"{tag}: flop {k}'s input crossed VM {len(x)} times in cycle {j}")
            tau[k, j] = x[0] - cks[j]
            slew[k, j] = (np.interp(x[0] + 1e-12, t, v) - np.interp(x[0] - 1e-12, t, v)) / 2e-12
            q[k, j] = int(sample(t, w[f"v(q{k})"], T1 + (j + 1) * CYC - 10e-12) > vdd / 2)
    vmck = sample(t, w["v(vm)"], np.array(cks) - 2e-12)
    return tau, slew, q, vmck


def place(tau, q):
    """The decision's change along tau: (tau*, direction, bracket, clean). Direction +1: reads 1 while
    the tap crossed early (the right way), -1: the wrong way, 0: no change seen."""
    o = np.argsort(tau)
    ts, qs = tau[o], q[o]
    ch = [i for i in range(len(qs) - 1) if qs[i] != qs[i + 1]]
    if not ch:
        return None, 0, (None, None), True
    direction = 1 if qs[ch[0]] == 1 else -1
    lo, hi = ts[ch[0]], ts[ch[-1] + 1]
    return 0.5 * (lo + hi), direction, (lo, hi), len(ch) == 1


# ------------------------------------------------------------------ DNL from thresholds
def code_dnl(d, direction):
    """The count of ones against the REF-to-DIVR time, from each flop's threshold d_k and direction
    (+1 the right way, -1 the wrong way, 0 never changes: then d_k is None and the bit is its level in
    DIRECTION's place as 'stuck0'/'stuck1'). Returns (step, {code: DNL}, missing codes, saturated codes)."""
    pts = sorted(x for x, r in zip(d, direction) if r in (1, -1))
    if len(pts) < 2:
        return float("nan"), {}, list(range(1, 32)), []
    step = (pts[-1] - pts[0]) / 31

    def count(x):
        n = 0
        for dk, r in zip(d, direction):
            if r == 1:
                n += x >= dk
            elif r == -1:
                n += x < dk
            elif r == "stuck1":
                n += 1
        return n
    # the code on each interval between thresholds; the outer intervals are the line's ends
    mids = [0.5 * (a + b) for a, b in zip(pts, pts[1:])]
    codes = [count(m) for m in mids]
    lo_code, hi_code = count(pts[0] - 1e-9), count(pts[-1] + 1e-9)
    span = {}
    for (a, b), c in zip(zip(pts, pts[1:]), codes):
        s = span.get(c)
        span[c] = (a, b) if s is None else (min(s[0], a), max(s[1], b))
    sat = sorted({lo_code, hi_code})
    dnl, missing = {}, []
    for c in range(1, 32):
        if c in sat:
            continue
        if c not in span:
            missing.append(c)
            dnl[c] = -1.0
        else:
            dnl[c] = (span[c][1] - span[c][0]) / step - 1
    return step, dnl, missing, sat


# ------------------------------------------------------------------ one draw
SCAN_WIDE = np.arange(-20.0, 20.01, 4.0) * 1e-12    # the first draw's first scan: 11 positions about TAU_GUESS
TAU_GUESS = 13e-12      # a flop's decision changes with its tap crossing VM about 13 ps after its clock (tt)


class Runner:
    """The draws' runs, at most WORKERS at once: every edge run, draw 0's wide scan first (it places the
    other draws' scans), then the other draws' scans."""

    def __init__(self, corner, tdc, cells_mm, devs, seed0):
        self.corner, self.tdc, self.cells_mm, self.devs, self.seed0 = corner, tdc, cells_mm, devs, seed0
        self.pool = ThreadPoolExecutor(WORKERS)
        self.lock = threading.Lock()
        self.walls = {}
        self.failed = threading.Event()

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

    def vm_dc(self, i, dv):
        return read_vm_dc(self.run(vm_dc_deck(self.corner, self.cells_mm, self.tdc.vm_inst, dv), f"d{i}_vm"))

    def edge(self, i, tdc_text, vm0):
        raw = self.corner.folder / f"d{i}_edge.raw"
        self.run(edge_deck(self.corner, self.tdc, self.cells_mm, tdc_text, raw.name, vm0), f"d{i}_edge")
        return read_edge(self.corner, self.tdc, raw)

    def scan(self, dv, tag, sched):
        self.run(flops_deck(self.corner, self.tdc, self.cells_mm, dv, sched, tag), tag)
        return read_flops(self.corner, self.corner.folder / f"{tag}.raw", len(sched[0]))

    def flops(self, i, dv, center):
        """The scans of draw I, until every flop's bracket is FINE_S wide; CENTER: draw 0's future (its
        median tau places this draw's first scan), or None for draw 0 itself (a wide first scan)."""
        if center is None:
            c0, scan, lead = TAU_GUESS, SCAN_WIDE, 30e-12   # lead: the clock path's delay less the driver's, about
        else:
            first = center.result()
            c0 = float(np.median([f["tau"] for f in first if f["tau"] is not None]))
            lead = float(np.median([f["lat"] for f in first]))
            scan = SCAN1
        sched = [[T1 + j * CYC + c0 + scan[j] + lead for j in range(len(scan))] for _ in range(32)]
        taus, slews, qs, wide = [[] for _ in range(32)], [[] for _ in range(32)], [[] for _ in range(32)], set()
        lats = [0.0] * 32
        vmck = []       # VM before each clock edge, every scan
        for p in range(MAXPASS):
            tau, sl, q, vmc = self.scan(dv, f"d{i}_flops{p + 1}", sched)
            vmck += list(vmc)
            nxt, done = [], True
            for k in range(32):
                lat = float(np.median([sched[k][j] - T1 - j * CYC - tau[k, j] for j in range(len(sched[k]))]))
                lats[k] = lat
                taus[k] += list(tau[k]); slews[k] += list(sl[k]); qs[k] += list(q[k])
                _, r, (lo, hi), _ = place(np.array(taus[k]), np.array(qs[k]))
                if r == 0:      # no change seen yet: look further out on the side where it must be
                    side = 1 if qs[k][0] == 1 else -1
                    edge = max(taus[k]) if side > 0 else min(taus[k])
                    pos = edge + side * np.linspace(2e-12, 30e-12, NFINE)
                    wide.add(k)
                    done = False
                else:
                    pos = lo + np.arange(1, NFINE + 1) / (NFINE + 1) * (hi - lo)
                    done &= (hi - lo) <= FINE_S
                nxt.append([T1 + j * CYC + pos[j] + lat for j in range(NFINE)])
            if done:
                break
            sched = nxt
        out = []
        for k in range(32):
            ts, r, br, clean = place(np.array(taus[k]), np.array(qs[k]))
            if r == 0:
                r = "stuck1" if qs[k][0] else "stuck0"
            elif br[1] - br[0] > FINE_S:
                raise SimError(f"draw {i}: flop {k}'s decision not placed within {FINE_S * 1e12:.2f} ps "
                               f"after {MAXPASS} scans")
            out.append(dict(tau=ts, dir=r, br=br, clean=clean, wide=k in wide, slew=float(np.median(slews[k])),
                            lat=lats[k], vmck=np.array(vmck)))
        return out


def analyse(e, fl):
    """Thresholds d_k (REF-to-DIVR time) and the draw's DNL from the edge run E and the flops FL."""
    taus = [f["tau"] for f in fl if f["tau"] is not None]
    tmed = float(np.median(taus)) if taus else 0.0
    d, dirs, vos = [], [], []
    for k, f in enumerate(fl):
        if f["tau"] is None:
            d.append(None)
            vos.append(float("nan"))
        else:
            v = -f["slew"] * (f["tau"] - tmed)        # the flop's input offset, V
            vos.append(v)
            d.append(e["c"][k] + v / e["s"][k] - e["a"][k] - tmed)
        dirs.append(f["dir"])
    step, dnl, missing, sat = code_dnl(d, dirs)
    # the line and the clock alone (every flop ideal): what the flops add is the rest
    _, ldnl, _, _ = code_dnl(list(e["c"] - e["a"]), [1] * 32)
    # the edge run's own reading: 0 before REF's edge, 1 after it has left the line
    wrong_edge = [k for k in range(32) if e["before"][k] or not e["after"][k]]
    return dict(d=d, dirs=dirs, vos=np.array(vos), tmed=tmed, step=step, dnl=dnl, missing=missing,
                sat=[int(x) for x in sat], wrong_edge=wrong_edge,
                line_dnl=max(abs(v) for v in ldnl.values()) if ldnl else float("nan"))


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def measure(runner, draws):
    """Every run of DRAWS and the analysis: {i: result}."""
    pool, tdc = runner.pool, runner.tdc
    dvs = {i: tdc.draw(runner.devs, runner.seed0, i) for i in draws}
    texts = {i: tdc.netlist(dvs[i]) for i in draws}
    vm0 = {i: runner.vm_dc(i, dvs[i]) for i in draws}     # VM's reference alone: the edge run's initial VM
    first = draws[0]
    edges = {first: pool.submit(runner.edge, first, texts[first], vm0[first])}
    flops = {first: pool.submit(runner.flops, first, dvs[first], None)}
    centre = flops[first]      # draw 0's flops place the other draws' scans (the median of its taus)
    for i in draws[1:]:
        edges[i] = pool.submit(runner.edge, i, texts[i], vm0[i])
    for i in draws[1:]:
        flops[i] = pool.submit(runner.flops, i, dvs[i], centre)
    res = {}
    for i in draws:
        e, fl = edges[i].result(), flops[i].result()
        res[i] = dict(dv=dvs[i], tdc_text=texts[i], edge=e, flops=fl, vm0=vm0[i], **analyse(e, fl))
    return res


def report(corner, res, seed0):
    ps = 1e12
    worst = (-1.0, None, None)
    alld = []
    for i, r in sorted(res.items()):
        if not r["dnl"]:
            raise SimError(f"draw {i}: fewer than two thresholds placed")
        c, v = max(r["dnl"].items(), key=lambda kv: abs(kv[1]))
        alld += list(r["dnl"].values())
        if abs(v) > worst[0]:
            worst = (abs(v), i, c)
        wrong = [k for k in range(32) if r["dirs"][k] == -1]
        stuck = [k for k in range(32) if r["dirs"][k] in ("stuck0", "stuck1")]
        e = r["edge"]
        taus = [f["tau"] - r["tmed"] for f in r["flops"] if f["tau"] is not None]
        print(f"tdc_mismatch: draw {i} (SIGNOFF_SEED {seed0}, draw {i}): step {r['step'] * ps:.3f} ps, worst DNL "
              f"{v:+.3f} LSB at code {c}, DNL sigma {np.std(list(r['dnl'].values())):.3f} LSB; the line and "
              f"clock alone {r['line_dnl']:.3f} LSB worst; flops' decision instants {np.std(taus) * ps:.2f} ps "
              f"rms, as input offsets {np.nanstd(r['vos']) * 1e3:.1f} mV rms (max {np.nanmax(np.abs(r['vos'])) * 1e3:.1f}), "
              f"line step {(e['c'][31] - e['c'][0]) / 31 * ps:.3f} ps, taps' slew "
              f"{np.mean(e['s']) * 1e-9:.1f} V/ns, driven inputs' {np.mean([f['slew'] for f in r['flops']]) * 1e-9:.1f}, "
              f"clock arrival {np.mean(e['a']) * ps:.2f} ps (spread {np.ptp(e['a']) * ps:.2f}), "
              f"wrong-way flops {wrong or 'none'}, stuck {stuck or 'none'}, "
              f"edge run misreads {r['wrong_edge'] or 'none'}, missing codes {r['missing'] or 'none'}, "
              f"ends {r['sat']}")
        vmc = (r["flops"][0]["vmck"] - r["vm0"]) * 1e3
        print(f"tdc_mismatch: draw {i}: VM's DC value {r['vm0'] * 1e3:.1f} mV (its reference cell alone: the edge run's initial VM); VM 2 ps "
              f"before the edge run's DIVR edges {(e['vm_div'][0] - r['vm0']) * 1e3:+.2f} / "
              f"{(e['vm_div'][1] - r['vm0']) * 1e3:+.2f} mV from it, at its REF edge {(e['vm'] - r['vm0']) * 1e3:+.2f} mV; "
              f"before the scans' clock edges {vmc.min():+.2f} to {vmc.max():+.2f} mV ({len(vmc)} edges)")
        unclean = [k for k, f in enumerate(r["flops"]) if not f["clean"]]
        if unclean:
            print(f"tdc_mismatch: draw {i}: flops {unclean} changed more than once across their scan "
                  f"(a decision near metastability): the outer changes bracket them")
    return worst, alld


def set_temp(corner, temp):
    """The corner at TEMP (C): its header copied into the run folder with its .temp line replaced."""
    text = corner.header.read_text()
    if not re.search(r"^\.temp\s", text, re.M | re.I):
        raise SimError(f"{corner.header}: no .temp line")
    header = corner.folder / f"header_{temp:g}C.spice"
    header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M | re.I))
    corner.header, corner.temp = header, float(temp)
    corner.name = f"{corner.name} at {temp:g} C"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="by hand: tt, ss or ff (signoff gives it)")
    ap.add_argument("--out", default=None, help="by hand: the run folder")
    ap.add_argument("--seeds", default=None, help="draws to run, e.g. 0,3 (default all ten)")
    ap.add_argument("--ramp-seed", type=int, default=None, help="the ramp check on this draw")
    ap.add_argument("--temp", type=float, default=None,
                    help="by hand: the temperature in C in place of the corner's (e.g. --corner ss --temp -40)")
    args = ap.parse_args()
    start = time.time()
    if os.environ.get("SIGNOFF_HEADER") and args.corner is None:
        corner = Corner()
    else:
        corner = Corner(args.corner or "tt", Path(args.out or ROOT / "build/h2/tdc_mismatch").resolve())
    seed0 = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        if args.temp is not None:
            set_temp(corner, args.temp)
        cells_mm, devs = mm_cells(corner.netlist.read_text())
        tdc = Tdc(corner.netlist.read_text())
        runner = Runner(corner, tdc, cells_mm, devs, seed0)
        if args.ramp_seed is not None:
            return ramp_check(runner, args.ramp_seed, start)
        draws = [int(x) for x in args.seeds.split(",")] if args.seeds else list(range(NDRAWS))
        ndev = sum(len(devs[c]) for _, c, _, _ in tdc.inst)
        print(f"tdc_mismatch: corner {corner.name}, run folder {corner.folder}; schematic (leaf cells' "
              f"transistors with wire loads); delvtrand sigma {SIGMA_V * 1e3:.0f} mV on each of the TDC's "
              f"{ndev} devices, per instance; draws {draws} of SIGNOFF_SEED {seed0}")
        res = measure(runner, draws)
        worst, alld = report(corner, res, seed0)
        w = runner.walls
        print(f"tdc_mismatch: {len(w)} ngspice runs, one thread each, at most {WORKERS} at once; their wall "
              f"times: edge runs {sum(v for k, v in w.items() if 'edge' in k):.0f} s, flop scans "
              f"{sum(v for k, v in w.items() if 'flops' in k):.0f} s ({sum(1 for k in w if 'flops' in k)} runs)")
    except SimError as err:
        print(f"tdc_mismatch: FAILED at {corner.name}: {err}", file=sys.stderr)
        return 1
    wall = time.time() - start
    print(f"dnl_lsb = {worst[0]:.4f}")
    print(f"dnl_worst_seed = {worst[1]}")
    print(f"dnl_worst_code = {worst[2]}")
    print(f"dnl_sigma_lsb = {np.std(alld):.4f}")
    print(f"step_ps = {np.mean([r['step'] for r in res.values()]) * 1e12:.4f}")
    print(f"wrong_way_flops = {sum(sum(1 for x in r['dirs'] if x == -1) for r in res.values())}")
    print(f"offset_sigma_mv = {np.nanstd(np.concatenate([r['vos'] for r in res.values()])) * 1e3:.3f}")
    print(f"decision_sigma_ps = {np.std([f['tau'] - r['tmed'] for r in res.values() for f in r['flops'] if f['tau'] is not None]) * 1e12:.4f}")
    print(f"tdc_mismatch_wall_s = {wall:.1f}")
    print(f"tdc_mismatch_cpu_s = {cpu_children():.1f}")
    return 0


def ramp_deck(corner, tdc, cells_mm, tdc_text, e, delays, tag, vm0):
    """The full ramp's cycles at the REF-to-DIVR times DELAYS: REF_IN's edge, DIVR's after it, REF held
    until the flops have decided, then the falling edge's run through the whole line before the next.
    RAMP_LEAD cycles at the first time come first and are not read: the deck starts from uic, and the flops'
    nodes charging from 0 V lift VM about 7 mV at the start (head())."""
    line = e["c"][-1] + 3 * (e["c"][-1] - e["c"][0]) / 31
    refs, highs, divs, samples = [], [], [], []
    t = 0.4e-9
    for d in [delays[0]] * RAMP_LEAD + list(delays):
        refs.append(t)
        divs.append(t + e["r0"] + d - e["dv0"])
        h = e["r0"] + d + 120e-12 - 100e-12          # REF_IN falls 120 ps after DIVR's crossing
        highs.append(h)
        t = t + 200e-12 + h + line + 60e-12
        samples.append(t - 5e-12)
    lines = head(corner, f"tdc_mismatch ramp ({tag}) at {corner.name}", cells_mm, (f"xt.{tdc.vm.lower()}", vm0))
    lines += tdc_bench_lines(tdc_text, refs, highs, divs)
    probes = ["v(ref)", "v(divr)", f"v(xt.{tdc.vm.lower()})"] + [f"v(q{k})" for k in range(32)]
    lines += [f".tran 1p {t:.6e} 0 {TMAX} uic", ".control", "set filetype=binary", "run",
              f"write {tag}.raw {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", refs[RAMP_LEAD:], samples[RAMP_LEAD:]


def ramp_read(corner, raw, refs, samples, vm_node):
    """(REF-to-DIVR time, VM 2 ps before DIVR's edge, the 32 bits) of each read cycle."""
    w = read_raw(raw)
    t, vdd = w["time"], corner.vdd
    rx, dx = crossings(t, w["v(ref)"], vdd / 2), crossings(t, w["v(divr)"], vdd / 2)
    rows = []
    for tr0, ts in zip(refs, samples):
        r, d = _first_after(rx, tr0), None
        if r is not None:
            d = _first_after(dx, r - 100e-12)
        if r is None or d is None or d > ts:
            raise SimError(f"{raw.name}: REF or DIVR edge missing in the cycle at {tr0 * 1e9:.3f} ns")
        rows.append((d - r, float(sample(t, w[vm_node], d - 2e-12)),
                     [int(sample(t, w[f"v(q{k})"], ts) > vdd / 2) for k in range(32)]))
    return rows


def ramp_check(runner, i, start):
    """make tdc-ramp-seed: draw I measured as the bench does, then the full ramp on the same draw."""
    corner, ps = runner.corner, 1e12
    print(f"tdc-ramp-seed: corner {corner.name}, draw {i} of SIGNOFF_SEED {runner.seed0}, run folder "
          f"{corner.folder}; schematic")
    r = measure(runner, [i])[i]
    report(corner, {i: r}, runner.seed0)
    d, dirs, step, e = r["d"], r["dirs"], r["step"], r["edge"]
    placed = [x for x, q in zip(d, dirs) if q in (1, -1)]
    g = RAMP_GRID_LSB * step
    grid = np.arange(min(placed) - 1.5 * step, max(placed) + 1.5 * step + g / 2, g)

    vms = []    # VM 2 ps before each read cycle's DIVR edge, less its DC value, per run

    def ramp(delays, tag):
        """REF-to-DIVR times DELAYS in two interleaved runs side by side: (requested, measured, bits) rows."""
        futs = []
        for part in range(2):
            deck, refs, samples = ramp_deck(corner, runner.tdc, runner.cells_mm, r["tdc_text"], e,
                                            delays[part::2], f"{tag}{part}", r["vm0"])
            futs.append((runner.pool.submit(runner.run, deck, f"{tag}{part}"), refs, samples, part))
        out = []
        for f, refs, samples, part in futs:
            f.result()
            got = ramp_read(corner, corner.folder / f"{tag}{part}.raw", refs, samples,
                            f"v(xt.{runner.tdc.vm.lower()})")
            vms.append(np.array([v for _, v, _ in got]) - r["vm0"])
            out += [(q, dm, bits) for q, (dm, _, bits) in zip(delays[part::2], got)]
        return out

    def brackets(rows):
        rows = sorted(rows, key=lambda x: x[1])
        dd = np.array([x[1] for x in rows])
        m, brk = [], []
        for k in range(32):
            q = np.array([x[2][k] for x in rows])
            ch = np.nonzero(q[1:] != q[:-1])[0]
            if not len(ch):
                m.append(None); brk.append(None)
                continue
            lo, hi = dd[ch[0]], dd[ch[-1] + 1]
            m.append(0.5 * (lo + hi)); brk.append((lo, hi, len(ch)))
        return m, brk
    # the coarse ramp, a quarter step apart, brackets every flop; a fine pass then puts three more times
    # inside each bracket (a quarter of it apart), so that each edge is known to about a sixteenth of a step
    rows = ramp(grid, "ramp")
    ncoarse = len(rows)
    gaps = np.diff(sorted(x[1] for x in rows))
    shift = float(np.median([dm - q for q, dm, _ in rows]))     # measured less requested REF-to-DIVR time
    _, brk = brackets(rows)
    fine = sorted(lo + f * (hi - lo) - shift for b in brk if b for lo, hi, _ in [b] for f in (0.25, 0.5, 0.75))
    rows += ramp(np.array(fine), "rampfine")
    m, brk = brackets(rows)
    ok = [k for k in range(32) if m[k] is not None and d[k] is not None]
    if len(ok) < 32:
        raise SimError(f"ramp: flops {[k for k in range(32) if k not in ok]} not placed by the ramp or the bench")
    diff = np.array([d[k] - m[k] for k in range(32)])
    common = float(np.mean(diff))
    res = diff - common
    widest = max(b[1] - b[0] for b in brk)
    tol = 0.5 * widest + 0.5 * FINE_S
    print(f"tdc-ramp-seed: ramp of {ncoarse} cycles in two runs, REF-to-DIVR grid {np.mean(gaps) * ps:.3f} ps "
          f"({RAMP_GRID_LSB} of the bench's step), then {len(rows) - ncoarse} cycles in two runs inside the flops' "
          f"brackets: the widest bracket {widest * ps:.3f} ps; {RAMP_LEAD} lead-in cycles a run, not read")
    for v, name in zip(vms, ("coarse run 0", "coarse run 1", "fine run 0", "fine run 1")):
        print(f"tdc-ramp-seed: VM 2 ps before DIVR's edge, {name}: first three read cycles "
              f"{', '.join(f'{x * 1e3:+.2f}' for x in v[:3])} mV from its DC value, then {v[3:].min() * 1e3:+.2f} "
              f"to {v[3:].max() * 1e3:+.2f} mV")
    print(f"tdc-ramp-seed: the bench's thresholds sit {common * ps:+.3f} ps from the ramp's on average (a shift "
          f"common to all flops: the bench's flop runs against the TDC's own clocking; no bearing on the DNL)")
    print("tdc-ramp-seed: flop | ramp edge ps (bracket, changes) | bench sum ps = crossing + offset/slew - "
          "clock arrival - median tau | difference less the common shift ps")
    for k in range(32):
        lo, hi, nch = brk[k]
        print(f"tdc-ramp-seed: {k:2d} | {m[k] * ps:8.3f} ({lo * ps:.3f} .. {hi * ps:.3f}, {nch}) | "
              f"{d[k] * ps:8.3f} = {e['c'][k] * ps:.3f} + {r['vos'][k] / e['s'][k] * ps:+.3f} - {e['a'][k] * ps:.3f}"
              f" - {r['tmed'] * ps:.3f} | {res[k] * ps:+.3f}")
    print("tdc-ramp-seed: bin | ramp ps | bench ps | difference ps")
    bdiff = []
    for k in range(1, 32):
        br_, bb = m[k] - m[k - 1], d[k] - d[k - 1]
        bdiff.append(bb - br_)
        print(f"tdc-ramp-seed: {k:2d} | {br_ * ps:7.3f} | {bb * ps:7.3f} | {(bb - br_) * ps:+.3f}")
    rstep, rdnl, _, _ = code_dnl(m, dirs)
    worst = float(np.max(np.abs(res)))
    print(f"ramp_dnl_lsb = {max(abs(v) for v in rdnl.values()):.4f}")
    print(f"bench_dnl_lsb = {max(abs(v) for v in r['dnl'].values()):.4f}")
    print(f"ramp_step_ps = {rstep * ps:.4f}")
    print(f"edge_diff_max_ps = {worst * ps:.4f}")
    print(f"bin_diff_max_ps = {np.max(np.abs(bdiff)) * ps:.4f}")
    print(f"edge_tolerance_ps = {tol * ps:.4f}")
    print(f"tdc_ramp_seed_wall_s = {time.time() - start:.1f}")
    print(f"tdc_ramp_seed_cpu_s = {cpu_children():.1f}")
    if worst > tol:
        print(f"tdc-ramp-seed: FAIL: the bench's sum misses the ramp's edge by {worst * ps:.3f} ps (flop "
              f"{int(np.argmax(np.abs(res)))}), beyond the tolerance of {tol * ps:.3f} ps (half the ramp's "
              f"widest bracket of an edge and half the bench's own bracket)", file=sys.stderr)
        return 1
    print(f"tdc-ramp-seed: PASS: every edge within {tol * ps:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
