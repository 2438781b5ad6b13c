#!/usr/bin/env python3
"""The real-number model's block parameters at one corner, from short transistor block decks.

    python3 benches/model_fit.py --corner tt --out build/fit/tt/params.txt

`fit(corner)` runs the decks at the corner (a spicerun.Corner: signoff's corner under a command bench, or
one named by hand) and returns the parameters of the model's parameter file (model/model_pkg.sv) with each
deck's wall time; `write_params(path, d)` writes that file. Every figure is a schematic figure: the
leaf cells' transistor netlists with their wire loads, run in ngspice at the corner.

The decks, each block loaded by its real next stages and fed by real sources (codes from sources through
1 kohm into the code buffers of spice/adpll.sp, the reference through 200 ohm with 100 ps edges):
  dco_table  the DCO side of the top level (spice/adpll.sp's own lines: code buffers, DCO, retime flop,
             output buffer into the spine; the TDC cut down to the gates its DCO port reaches, the divider
             to its first cell, the only one its input reaches): the 64 bands at I = 64, P = 15 in one
             transient, from band 63 down (the ring starts fastest there), each band read over at least a
             period after its code buffers switch;
  op1_n16, op1_n26  at the band whose I = 64 frequency is nearest 4.0 or 6.5 GHz in that table (the band
             the logic's band search ends on), I at 64, 40 and 88: the integral code where the loop sits;
  op2_n16, op2_n26  the DCO side with the whole divider at N and the TDC's first line stages and flops, at
             that band and I: I 8 codes either side (ki), P at 0 and 30 (kp), P = 15 (the frequency there),
             the band one up and one down (the band step), then CAL = 1 (the DCO down the TDC's line: its
             duty at the first taps); DIVR's delay from the DCO edge that switches DIV;
  tempco_t0, tempco_dt  the 6.5 GHz codes at the corner's temperature and 25 C toward mid-range;
  tdc_edge, tdc_lock  the reference buffer and the whole TDC (spice/tdc.sp): one REF edge down the line
             with DIVR after its end (the tap crossings: step, range; every flop reads 1), then that edge
             again and six more, DIVR placed 0.4 of a step further at each (the flops' codes: where they
             sample, hence the lock point); the refbuf's delays. Both start from their operating point,
             VM settled (tdc_deck), and log VM against its DC value at their first edges.
Two lanes of ngspice runs side by side (at most two at once): dco_table, op1_n26, op2_n26, tempco_dt,
tempco_t0; and tdc_edge, tdc_lock, then (once the table is read) op1_n16, op2_n16.
"""
import argparse
import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import ROOT, Corner, SimError, crossings, read_raw, sample  # noqa: E402

F_REF = 250e6
TARGETS = {"n16": (16, 4.0e9), "n26": (26, 6.5e9)}
I_MID, P_MID = 64, 15
TMAX = "2p"            # largest time step of the DCO decks (the dco bench's: 3 ps aborts now and then)
TR = 20e-12            # code sources' edges
T_START = 1.6e-9       # the supply's ramp and the ring's start before the first code phase
TEMP_STEP = 25.0       # the tempco run's temperature offset, toward the middle of -40..125 C

# "oe": the output enable into the clock gate (LOE), held high as in lock
CODE_FIELDS = [("b", 6), ("i", 7), ("p", 5), ("ns", 4), ("cal", 1), ("oe", 1)]


# ---------------------------------------------------------------- netlists derived from the IP's own files

def _lines(path):
    """The logical lines of a SPICE file: continuation lines joined, comments dropped."""
    out = []
    for raw in Path(path).read_text().split("\n"):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _subckt(path, name):
    """(port list, body lines) of subcircuit NAME in PATH."""
    lines = _lines(path)
    for k, line in enumerate(lines):
        w = line.split()
        if w[0].lower() == ".subckt" and w[1].lower() == name:
            ports = [p for p in w[2:] if "=" not in p]
            body = []
            for line2 in lines[k + 1:]:
                if line2.split()[0].lower().startswith(".ends"):
                    return ports, body
                body.append(line2)
    raise SimError(f"{path}: no subcircuit {name}")


def _instance(body, cell):
    """The instance lines of BODY whose subcircuit (last word without '=') is CELL."""
    out = []
    for line in body:
        w = line.split()
        if w[0][0] in "xX" and [x for x in w[1:] if "=" not in x][-1].lower() == cell:
            out.append(w)
    return out


def fit_netlist():
    """Subcircuits made from spice/tdc.sp, spice/div.sp and spice/adpll.sp, so that the decks see the IP's
    own wiring, code buffers and cells (and a fault planted in any of them):
      fit_tdc_front REF DIVR DCO CAL VDD VSS: the TDC's gates that its DCO port reaches (the line's input
        mux), the first four line stages with their three sense-amp flops and VM, and the flops' clock mux and
        clock buffer:
        with CAL = 0 the DCO sees exactly the whole TDC's load (the mux's B input alone), with CAL = 1 the
        DCO runs down the line as far as the first flops;
      fit_tdc_mux REF DIVR DCO CAL VDD VSS: the line's input mux and the stage after it (the band table:
        CAL = 0 throughout, so the DCO sees the same load);
      fit_div_first IN NS0 NS1 NS2 NS3 DIV VDD VSS: the divider's first cell, connected as in spice/div.sp,
        its modulus input held inactive (the DCO's port IN reaches that cell's gates alone; the band table
        needs no DIV);
      fit_dco_top (operating points) and fit_dco_table (band table): spice/adpll.sp's adpll without the Q
        ports, its TDC replaced by fit_tdc_front or fit_tdc_mux, and in the table its divider by
        fit_div_first.
    Returns (text, name of the DCO instance, the top's ports)."""
    tports, tbody = _subckt(ROOT / "spice/tdc.sp", "tdc")
    keep = {"xmr", "xs0", "xs1", "xs2", "xs3", "xvm", "cvm", "xmc", "xcb", "xf0", "xf1", "xf2"}
    front = [line for line in tbody if line.split()[0].lower() in keep]
    mux = [line for line in tbody if line.split()[0].lower() in ("xmr", "xs0")]
    if len(front) != len(keep) or len(mux) != 2:
        raise SimError("spice/tdc.sp: the line's input, first stages, VM or clock mux not found")
    fports = ["REF", "DIVR", "DCO", "CAL", "VDD", "VSS"]
    if not all(p in [q.upper() for q in tports] for p in fports):
        raise SimError("spice/tdc.sp: the TDC's ports changed")
    dports, dbody = _subckt(ROOT / "spice/div.sp", "div")
    first = [w for w in _instance(dbody, "tspc23") if w[1].upper() == "IN"]
    if len(first) != 1 or len(first[0]) < 9:
        raise SimError("spice/div.sp: the first cell (clocked by IN) not found")
    w = first[0]
    # tspc23 FIN MODINB P FOUT MODOUT MODOUTB VDD VSS: MODINB tied to VDD (inactive), outputs on wires
    first_line = f"{w[0]} {w[1]} VDD {w[3]} {w[4]} {w[5]} {w[6]} {' '.join(w[7:])}"
    aports, abody = _subckt(ROOT / "spice/adpll.sp", "adpll")
    tdc, dco, div = _instance(abody, "tdc"), _instance(abody, "dco"), _instance(abody, "div")
    if len(tdc) != 1 or len(dco) != 1 or len(div) != 1:
        raise SimError("spice/adpll.sp: one TDC, one DCO and one divider instance expected")
    tconn = dict(zip([p.upper() for p in tports], [x for x in tdc[0][1:] if "=" not in x][:-1]))
    dconn = [x for x in div[0][1:] if "=" not in x][:-1]
    ports = [p for p in aports if not re.fullmatch(r"q\d+", p.lower())]
    text = ["* generated by benches/model_fit.py from spice/tdc.sp, spice/div.sp and spice/adpll.sp"]
    text += [f".subckt fit_tdc_front {' '.join(fports)}"] + front + [".ends fit_tdc_front"]
    text += [f".subckt fit_tdc_mux {' '.join(fports)}"] + mux + [".ends fit_tdc_mux"]
    text += [f".subckt fit_div_first {' '.join(dports)}", first_line,
             f"cw1 {w[4]} {w[8]} {{wire*cscale}}", f"cw2 {w[5]} {w[8]} {{wire*cscale}}",
             f"cw3 {w[6]} {w[8]} {{wire*cscale}}", ".ends fit_div_first"]
    for top, tcell, lean in (("fit_dco_top", "fit_tdc_front", False), ("fit_dco_table", "fit_tdc_mux", True)):
        text.append(f".subckt {top} {' '.join(ports)}")
        for line in abody:
            name = line.split()[0]
            if name == tdc[0][0]:
                text.append(f"xtdcfront {tconn['REF']} {tconn['DIVR']} {tconn['DCO']} {tconn['CAL']} "
                            f"{tconn['VDD']} {tconn['VSS']} {tcell}")
            elif lean and name == div[0][0]:
                text.append(f"{name} {' '.join(dconn)} fit_div_first")
            else:
                text.append(line)
        text.append(f".ends {top}")
    return "\n".join(text) + "\n", dco[0][0], ports


# ---------------------------------------------------------------- sources

def code_sources(schedule, vdd_name="{vdd}"):
    """PWL code sources through 1 kohm into the top level's code inputs (LB0.., LI0.., LP0.., LNS0..,
    LCAL, LOE). SCHEDULE: list of (start time, {field: value}) with the first at t = 0; each bit moves with a
    20 ps edge at the start of the phase where it changes."""
    lines = ["* code sources through 1 kohm into the code buffers (a logic output's source impedance)"]
    for name, width in CODE_FIELDS:
        for k in range(width):
            bit = f"{name}{k}" if width > 1 else name
            pts, prev = [], None
            for t, codes in schedule:
                v = (codes[name] >> k) & 1
                if prev is None:
                    pts.append(f"0 {vdd_name if v else 0}")
                elif v != prev:
                    pts.append(f"{t:.6e} {vdd_name if prev else 0}")
                    pts.append(f"{t + TR:.6e} {vdd_name if v else 0}")
                prev = v
            if len(pts) == 1:
                pts.append(f"1e-6 {vdd_name if prev else 0}")
            lines.append(f"vs_{bit} s_{bit} 0 pwl({' '.join(pts)})")
            lines.append(f"rs_{bit} s_{bit} l{bit} {{1k*rscale}}")
    return lines


def ref_pulse(td, period=4e-9, high=1.9e-9):
    """The reference: rail to rail, 100 ps edges, through 200 ohm (the loop deck's source)."""
    return [f"vref refsrc 0 pulse(0 {{vdd}} {td:.6e} 100p 100p {high:.6e} {period:.6e})",
            "rref refsrc ref_in {200*rscale}"]


def top_ports(ports):
    """Nets of the bench for fit_dco_top's ports (lower case: ref_in, lb0 ..); both supply pads (the DCO's
    and the digital domain's, spice/adpll.sp) on the deck's supply, each through its own network."""
    return " ".join("0" if p.lower() == "vss" else "vdd" if p.lower().endswith("_pad") else p.lower()
                    for p in ports)


# ---------------------------------------------------------------- the DCO decks

def dco_deck(corner, top, ports, schedule, tstop, probes, raw, ref_on=False, temp=None, extra=(), tmax=TMAX):
    """A deck of the DCO side of the top level with codes following SCHEDULE."""
    header = corner.header
    if temp is not None:
        text = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", corner.header.read_text(), flags=re.M)
        if f".temp {temp:g}" not in text:
            raise SimError("the corner's header sets no .temp")
        header = corner.folder / f"header_{temp:g}c.spice"
        header.write_text(text)
    lines = [f"* model fit at {corner.name}: DCO side of the top level", f".include {header}",
             f".include {corner.netlist}", f".include {ROOT / 'spice/tdc.sp'}", f".include {ROOT / 'spice/dco.sp'}",
             f".include {ROOT / 'spice/div.sp'}", f".include {ROOT / 'spice/adpll.sp'}",
             f".include {corner.folder / 'fit_netlist.sp'}",
             ".options method=trap",
             "* supply, ramped from zero (uic: the TSPC flops have no DC operating point)",
             "vdd vdd 0 pwl(0 0 100p {vdd})"]
    if ref_on:
        lines += ref_pulse(0.6e-9)
    else:
        lines += ["* the reference held low (its source through 200 ohm)", "vref refsrc 0 0",
                  "rref refsrc ref_in {200*rscale}"]
    lines += [f"xf {top_ports(ports)} {top}",
              "* CLKOUT into the clock spine's input; REFB into the logic's clock root (a 2-fin inverter)",
              "cspine clkout 0 {20f*cscale}",
              "nlk_p refb_root refb vdd vdd pmos_lvt l=20n nfin=2",
              "nlk_n refb_root refb 0 0 nmos_lvt l=20n nfin=2",
              "clk_root refb_root 0 {wire*cscale}"]
    lines += code_sources(schedule)
    lines += list(extra)
    lines += [f".tran 1p {tstop:.6e} 0 {tmax} uic", ".control", "set filetype=binary", "run",
              f"write {raw} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_edges(w, dco, vdd):
    """Merged rising mid-swing crossings of the ring's three nodes (three a period)."""
    return np.sort(np.concatenate([crossings(w["time"], w[f"v(xf.{dco}.{n})"], vdd / 2)
                                   for n in ("na", "nb", "nc")]))


def freq(edges, t1, t2):
    """Mean frequency from the merged ring edges between T1 and T2: whole periods where there are
    enough edges, else every edge interval (a third of a period each)."""
    c = edges[(edges >= t1) & (edges <= t2)]
    if len(c) >= 4:
        n = 3 * ((len(c) - 1) // 3)
        return n / 3 / (c[n] - c[0]), n // 3
    if len(c) >= 2:
        return (len(c) - 1) / 3 / (c[-1] - c[0]), (len(c) - 1) / 3
    return float("nan"), 0


# ---------------------------------------------------------------- the TDC and the reference buffer

TAPS = list(range(1, 33))         # flop k samples tap L(k+1) against VM
LOCK_EDGES = 6                    # REF edges for the lock point, DIVR 0.4 of a step further each time
LOCK_STAGGER = 0.4                # their stagger, in steps: the fractions 0, 0.2 .. 0.8 of a bin


def _adpll_instance(cell, out_net):
    """The instance line of spice/adpll.sp of cell CELL whose second node is OUT_NET (the code buffer
    that drives it), so that the TDC deck's CAL buffer is sized as in the top level."""
    _, abody = _subckt(ROOT / "spice/adpll.sp", "adpll")
    for w in _instance(abody, cell):
        if w[2].upper() == out_net.upper():
            return w
    raise SimError(f"spice/adpll.sp: no {cell} driving {out_net}")


def tdc_deck(corner, ref_edges, divr_edges, tstop, raw, highs):
    """The reference buffer and the whole TDC (spice/tdc.sp) with their real neighbours: REF_IN from a
    source through 200 ohm with 100 ps edges (REF_EDGES: start times of its rising edges, each high for
    its time in HIGHS); DIVR from a source through 1 kohm into a 4-fin inverter, the retime flop's output stage
    (DIVR_EDGES: start times of its 20 ps rising edges, high 150 ps); the DCO port from the DCO's tap
    buffer (cell dco_tap) held low; CAL = 0 through its code buffer (sized as in spice/adpll.sp); REFB
    into the logic's clock root (a 2-fin inverter); each Q into a wire (the logic's input behind it).
    The deck starts from its operating point, the supply at its value from t = 0 and every Q held at 0
    (.ic: the flops' hold latches are bistable), by source stepping (gmin stepping off: it fails on the
    latches), so that VM (tdc_vm's divider on its 100 fF, about 0.6 ns at ss) is at its DC value at the first edges,
    as in the tdc bench. The first cut ramped the supply from 0 under uic: VM was 9.7 / 43.6 mV below DC
    at the first REF edge at tt / ss, and the lock deck's first clock edge 1.5 / 17.9 mV below."""
    cb = _adpll_instance("codebuf", "CAL")
    pts = ["0 0"]
    for t, high in zip(ref_edges, highs):
        pts += [f"{t:.6e} 0", f"{t + 100e-12:.6e} {{vdd}}", f"{t + 100e-12 + high:.6e} {{vdd}}",
                f"{t + 200e-12 + high:.6e} 0"]
    dpts = ["0 {vdd}"]
    for t in divr_edges:   # the inverter's input falls: DIVR rises
        dpts += [f"{t:.6e} {{vdd}}", f"{t + 20e-12:.6e} 0", f"{t + 150e-12:.6e} 0", f"{t + 170e-12:.6e} {{vdd}}"]
    q = " ".join(f"q{k}" for k in range(32))
    lines = [f"* model fit at {corner.name}: reference buffer and TDC", f".include {corner.header}",
             f".include {corner.netlist}", f".include {ROOT / 'spice/tdc.sp'}",
             "* the TDC bench's options (at ff its ramp stopped on 'timestep too small' without them); gear as",
             "* there: with issue 28's VM divider and clock buffer the lock deck at ff stopped on 'timestep too",
             "* small' under trap (CI's run of commit 99c3f44)",
             ".options method=gear reltol=2e-3 rshunt=1e10",
             "* the operating point by source stepping (the TDC bench's: gmin stepping fails on the hold latches)",
             ".options gminsteps=0",
             "vdd vdd 0 {vdd}",
             f"vref refsrc 0 pwl({' '.join(pts)})", "rref refsrc ref_in {200*rscale}",
             "xrefbuf ref_in ref refb vdd 0 refbuf",
             "nlk_p refb_root refb vdd vdd pmos_lvt l=20n nfin=2",
             "nlk_n refb_root refb 0 0 nmos_lvt l=20n nfin=2",
             "clk_root refb_root 0 {wire*cscale}",
             f"vdv divsrc 0 pwl({' '.join(dpts)})", "rdv divsrc divg {1k*rscale}",
             "cdvg divg 0 {2f*cscale}",
             "ndv_p divr divg vdd vdd pmos_lvt l=20n nfin=4", "ndv_n divr divg 0 0 nmos_lvt l=20n nfin=4",
             "cdivr divr 0 {wire*cscale}",
             "* the DCO's tap buffer on the DCO port, its input held high (output low)",
             "xdtap vdd dcob vdd 0 dco_tap",
             "vcal calsrc 0 0", "rcal calsrc lcal {1k*rscale}",
             f"xcbcal lcal cal vdd 0 {' '.join(cb[5:])}",
             f"xtdc ref divr dcob cal {q} vdd 0 tdc"]
    lines += [f"cq{k} q{k} 0 {{wire*cscale}}" for k in range(32)]
    lines.append("* the flops' outputs in the operating point")
    lines.append(".ic " + " ".join(f"v(q{k})=0" for k in range(32)))
    probes = (["v(ref_in)", "v(ref)", "v(refb)", "v(divr)", "v(xtdc.ck)", "v(xtdc.vm)"]
              + [f"v(xtdc.l{k})" for k in TAPS] + [f"v(q{k})" for k in range(32)])
    lines += [f".tran 1p {tstop:.6e} 0 2p", ".control", "set filetype=binary", "run",
              f"write {raw} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _edge_taps(w, vdd, t_ref):
    """Crossing times of taps L1..L32 through VM after REF's rising crossing T_REF (one edge)."""
    t = w["time"]
    out = []
    for k in TAPS:
        x = crossings(t, w[f"v(xtdc.l{k})"] - w["v(xtdc.vm)"], 0.0, rising=True)
        x = x[x > t_ref - 20e-12]
        if not len(x):
            raise SimError(f"tdc: no edge on tap L{k} after {t_ref * 1e9:.3f} ns")
        out.append(x[0])
    return np.array(out)


def _vm_offsets(w, vdd, t_ref):
    """VM against its DC value (the operating point at t = 0), in mV: at REF's crossing T_REF and 5 ps
    before each rising crossing of the flops' clock."""
    t, vm = w["time"], w["v(xtdc.vm)"]
    ck = crossings(t, w["v(xtdc.ck)"], vdd / 2)
    ck = ck[ck > 10e-12]
    return (float(np.interp(t_ref, t, vm) - vm[0]) * 1e3,
            (np.interp(ck - 5e-12, t, vm) - vm[0]) * 1e3, float(vm[0]) * 1e3)


def _code(w, vdd, at):
    bits = [int(sample(w["time"], w[f"v(q{k})"], at) > vdd / 2) for k in range(32)]
    c = sum(bits)
    return c, bits == [1] * c + [0] * (32 - c)


def tdc_fit(corner, log):
    """TDC step, range and lock point, and the reference buffer's delays. Two decks: one REF edge with
    DIVR after the line's end (the tap crossings: step, range, where the line sits), then that edge again
    and LOCK_EDGES more, DIVR placed a third of a step further at each (the codes: where the flops sample)."""
    vdd = corner.vdd
    t0 = 1.0e-9                                  # REF's first edge (the source's start)
    walls = {}
    # one edge, DIVR after the line's end: every flop reads 1
    _, walls["tdc_edge"] = corner.run(tdc_deck(corner, [t0], [t0 + 0.75e-9], t0 + 1.2e-9, "tdc_edge.raw", [0.9e-9]),
                                      "tdc_edge")
    w = read_raw(corner.folder / "tdc_edge.raw")
    tref = crossings(w["time"], w["v(ref)"], vdd / 2)
    tref = tref[tref > t0][0]
    taps = _edge_taps(w, vdd, tref) - tref
    step = (taps[31] - taps[0]) / 31
    c, clean = _code(w, vdd, t0 + 1.1e-9)
    if c != 32 or not clean:
        raise SimError(f"tdc: DIVR after the line's end read code {c} (thermometer {clean}), not 32")
    ck = crossings(w["time"], w["v(xtdc.ck)"], vdd / 2)
    dv = crossings(w["time"], w["v(divr)"], vdd / 2)
    ck_delay = ck[ck > dv[0]][0] - dv[0]
    vm_ref, vm_ck, vm_dc = _vm_offsets(w, vdd, tref)
    log.append(f"tdc: VM's DC value {vm_dc:.2f} mV; the edge deck's VM {vm_ref:+.2f} mV from it at REF's edge, "
               f"{vm_ck[0]:+.2f} mV 5 ps before its clock edge")
    # the lock edges: REF high while its edge runs down the line and the flops decide, then low while
    # its falling edge runs down it (the TDC bench's rule: the cycle as short as the line's reset allows)
    src_to_ref = tref - t0                      # the source's start to REF's crossing, every edge alike
    highs = [src_to_ref + taps[31] + 200e-12] + [src_to_ref + taps[20] + 200e-12] * LOCK_EDGES
    refs = [t0]
    for h in highs[:-1]:
        refs.append(refs[-1] + h + 200e-12 + taps[31] + 150e-12)
    # edge 0 as the first deck's edge: DIVR after the line's end
    divs = [t0 + src_to_ref + taps[31] + 60e-12]
    # positions: the clock's crossing at taps 16.5 - 2.5 + stagger (the flops sample about 2.5 steps
    # after their clock's crossing: loop bench, aperture run); the codes only need to land in the line
    for k in range(LOCK_EDGES):
        x = 14.0 - 0.5 * LOCK_STAGGER * (LOCK_EDGES - 1) + LOCK_STAGGER * k
        t_tap = refs[k + 1] + src_to_ref + taps[0] + (x - 1) * step
        divs.append(t_tap - ck_delay - 10e-12)   # the source's 20 ps edge to DIVR's mid-swing: about 10 ps
    tstop = refs[-1] + highs[-1] + 100e-12
    _, walls["tdc_lock"] = corner.run(tdc_deck(corner, refs, divs, tstop, "tdc_lock.raw", highs), "tdc_lock")
    w = read_raw(corner.folder / "tdc_lock.raw")
    t = w["time"]
    rx = crossings(t, w["v(ref)"], vdd / 2)
    _, vm_lock, _ = _vm_offsets(w, vdd, rx[rx > t0][0])
    log.append("tdc: the lock deck's VM 5 ps before its clock edges (edge 0, then the lock edges) "
               + ", ".join(f"{x:+.2f}" for x in vm_lock) + " mV from its DC value")
    rin = crossings(t, w["v(ref_in)"], vdd / 2)
    rin_f = crossings(t, w["v(ref_in)"], vdd / 2, rising=False)
    rbx = crossings(t, w["v(refb)"], vdd / 2)
    dvx = crossings(t, w["v(divr)"], vdd / 2)
    ckx = crossings(t, w["v(xtdc.ck)"], vdd / 2)
    lo, hi, mids, rows, steps, taps_all = [], [], [], [], [], []
    for k, tr in enumerate(refs):
        r = rx[(rx > tr) & (rx < tr + highs[k])][0]
        tp = _edge_taps(w, vdd, r)
        d = dvx[(dvx > tr) & (dvx < tr + highs[k] + 100e-12)][0]
        ckt = ckx[ckx > d][0]
        code, clean = _code(w, vdd, tr + highs[k] + 100e-12)
        steps.append((tp[31] - tp[0]) / 31)
        taps_all.append(tp - r)
        rows.append((k, r - d, code, clean, ckt - d))
        if k == 0:
            if code != 32:
                raise SimError(f"tdc: the first edge read code {code}, not 32")
            continue
        if not clean or not 1 <= code <= 31:
            raise SimError(f"tdc: lock edge {k} read code {code} (thermometer {clean})")
        lo.append(tp[code - 1] - ckt)
        hi.append(tp[code] - ckt)
        mids.append(0.5 * (lo[-1] + hi[-1]))
    a_lo, a_hi = max(lo), min(hi)
    if a_lo <= a_hi:
        aperture, how = 0.5 * (a_lo + a_hi), "intersection"
    else:
        aperture, how = float(np.mean(mids)), "mean of the bins (they do not intersect)"
    tp0 = taps_all[0]
    ck_delay = float(np.median([r[4] for r in rows]))
    # the middle of code 16: the flops sample halfway between taps L16 and L17's crossings
    s16 = 0.5 * (tp0[15] + tp0[16])
    lock = -(s16 - aperture - ck_delay)          # t_REF - t_DIVR
    for k, dl, code, clean, ckd in rows:
        log.append(f"tdc: edge {k}: REF - DIVR {dl * 1e12:+.2f} ps, code {code}, clock delay {ckd * 1e12:.2f} ps")
    log.append(f"tdc: the flops sample {aperture * 1e12:+.2f} ps from their clock's crossing ({how}: "
               f"{a_lo * 1e12:+.2f} to {a_hi * 1e12:+.2f} ps)")
    ref_r = [rx[rx > x][0] - x for x in rin[rin > 0.5e-9]]
    refb_r = [rbx[rbx > x][0] - x for x in rin_f[rin_f > 0.5e-9] if len(rbx[rbx > x])]
    out = {"tdc_step_ps": float(tp0[31] - tp0[0]) / 31 * 1e12, "tdc_range_ps": float(tp0[31] - tp0[0]) * 1e12,
           "tdc_lock_offset_ps": lock * 1e12, "tdc_aperture_ps": aperture * 1e12,
           "tdc_aperture_width_ps": (a_hi - a_lo) * 1e12, "tdc_ck_delay_ps": ck_delay * 1e12,
           "tdc_step_spread_ps": (max(steps) - min(steps)) * 1e12,
           "tdc_tap0_ps": float(tp0[0]) * 1e12,
           "t_refbuf_ps": float(np.median(ref_r)) * 1e12, "t_refb_ps": float(np.median(refb_r)) * 1e12,
           "tdc_vm_dc_mv": vm_dc, "tdc_vm_edge_ref_off_mv": vm_ref, "tdc_vm_edge_ck_off_mv": float(vm_ck[0]),
           "tdc_vm_lock_ck_off_mv": [float(x) for x in vm_lock]}
    return out, walls


# ---------------------------------------------------------------- the DCO: band table and operating points

# The lowest band's frequency expected at I = 64, P = 15 (the dco bench's low ends at each process, the
# first cut), only to size each band's window in the table: the window holds at least a period of
# a band running 10 % below the curve f_lo * 1.028^b; a band that runs slower still is measured over the
# whole band phase (the window opens at the code buffer's edge).
F_LO_GUESS = {"tt": 1.9e9, "ss": 1.15e9, "ff": 3.4e9}
BAND_RATIO = 1.028
SETTLE_BAND = 0.15e-9    # after a band step in the table
SETTLE_OP = 0.3e-9       # after an I or P step at an operating point
SETTLE_OP_BAND = 0.3e-9  # after a band step there (a carry switches every bit)
WIN_MIN = 0.2e-9


def _process(corner):
    if corner.name in F_LO_GUESS:
        return corner.name
    m = re.search(r"7nm_(\w\w)\.pm", corner.header.read_text())
    return m.group(1).lower() if m else "ss"


def table_schedule(corner):
    """Bands 63 down to 0 (the ring starts fastest in the highest band), I = 64, P = 15: [(start, band,
    window start)] and the end time."""
    f_lo = 0.9 * F_LO_GUESS.get(_process(corner), F_LO_GUESS["ss"])
    rows, t = [], T_START
    for b in range(63, -1, -1):
        win = max(WIN_MIN, 1.0 / (f_lo * BAND_RATIO ** b))
        start = 0.0 if b == 63 else t
        rows.append((start, b, (1.0e-9 if b == 63 else t + SETTLE_BAND), t + SETTLE_BAND + win))
        t += SETTLE_BAND + win
    return rows, t


def codes(band, i, p=P_MID, n=26, cal=0):
    return {"b": band, "i": i, "p": p, "ns": n - 16, "cal": cal, "oe": 1}


def ring_probes(dco):
    return [f"v(xf.{dco}.{n})" for n in ("na", "nb", "nc")]


def phase_freq(edges, start, win_start, end, what):
    """Frequency over a phase's window; where the window holds less than a third of a period, over the
    whole phase after the code buffer's edge (a band slower than the schedule expected)."""
    f, n = freq(edges, win_start, end)
    if n < 1:
        f, n = freq(edges, start + 50e-12, end)
    if not np.isfinite(f):
        raise SimError(f"{what}: fewer than two ring edges (the DCO stopped or runs below "
                       f"{1 / (3 * (end - start)) / 1e9:.2f} GHz)")
    return f


def band_table(corner, dco, ports):
    """The 64 bands at I = 64, P = 15 in one transient, each read over a window sized for the band's
    expected frequency. A band whose phase holds fewer than two ring edges (a table far from the expected
    curve: a band that runs much slower than its place, as a broken band bank makes it) is read again in a
    second transient, where each such band is held for a window of two periods of the slowest band
    expected at the corner; a band that still shows no two edges stops the fit."""
    rows, tstop = table_schedule(corner)
    sched = [(s, codes(b, I_MID)) for s, b, _, _ in rows]
    _, wall = corner.run(dco_deck(corner, "fit_dco_table", ports, sched, tstop, ring_probes(dco), "table.raw"),
                         "dco_table")
    w = read_raw(corner.folder / "table.raw")
    e = ring_edges(w, dco, corner.vdd)
    f = np.zeros(64)
    again = []
    for s, b, ws, we in rows:
        try:
            f[b] = phase_freq(e, s, ws, we, f"band table, band {b}")
        except SimError:
            again.append(b)
    if again:
        win = 2.0 / (0.5 * F_LO_GUESS.get(_process(corner), F_LO_GUESS["ss"]))
        phases = [(b, codes(b, I_MID), 2 * SETTLE_OP_BAND, win) for b in again]
        sched2, windows, t2 = plan_phases(phases)
        _, wall2 = corner.run(dco_deck(corner, "fit_dco_table", ports, sched2, t2, ring_probes(dco),
                                       "table_again.raw"), "dco_table_again")
        wall += wall2
        e2 = ring_edges(read_raw(corner.folder / "table_again.raw"), dco, corner.vdd)
        for b in again:
            f[b] = phase_freq(e2, *windows[b], f"band table (read again), band {b}")
        print(f"model_fit: band table: {len(again)} bands read again on their own (slower than their place "
              f"in the table): {again}")
    return f, wall


def op_band(f_table, target):
    """The band the loop's band search ends on: the one nearest the target at I = 64, P = 15."""
    return int(np.argmin(np.abs(np.log(f_table / target))))


def plan_phases(phases):
    """PHASES: [(name, codes, settle, window)]. The first phase holds from t = 0 (the supply's ramp and the
    ring's start, T_START) and is read over its window after T_START; each later one starts where the one
    before ends, is read after its settling time. Returns (schedule, {name: (start, window start, end)},
    stop time)."""
    sched, windows, t = [], {}, 0.0
    for k, (name, c, settle, win) in enumerate(phases):
        sched.append((t, c))
        ws = T_START if k == 0 else t + settle
        windows[name] = (t, ws, ws + win)
        t = ws + win
    return sched, windows, t


def op_first(corner, dco, ports, band, n, tag):
    """First pass at an operating point: band BAND with I at 40, 64 and 88 (P = 15); the integral code
    for the target, from the quadratic through the three."""
    target = n * F_REF
    win = max(0.35e-9, 2 / target)
    plan = [I_MID, 40, 88]
    sched, windows, t = plan_phases([(i, codes(band, i, n=n), SETTLE_OP, win) for i in plan])
    _, wall = corner.run(dco_deck(corner, "fit_dco_table", ports, sched, t, ring_probes(dco), f"{tag}.raw"), tag)
    w = read_raw(corner.folder / f"{tag}.raw")
    e = ring_edges(w, dco, corner.vdd)
    ii = np.array(plan, dtype=float)
    ff = np.array([phase_freq(e, *windows[i], f"{tag}, I = {i}") for i in plan])
    c = np.polyfit(ii, ff, 2)
    grid = np.arange(0, 128)
    fi = np.polyval(c, grid)
    i_op = int(grid[np.argmin(np.abs(fi - target))])
    return {"i": i_op, "f_i40": ff[1], "f_i64": ff[0], "f_i88": ff[2], "wall": wall}


def op_second(corner, dco, ports, nets, band, i, n, tag):
    """Second pass at the operating codes (BAND, I, P = 15) for N: I by 8 codes either side (ki), P at 0
    and 30 (kp), the band one up and one down at the same I and P (the band step), then CAL = 1 (the DCO
    down the TDC's line: its duty at the first taps); the divider at N throughout (DIVR's delay)."""
    target = n * F_REF
    win = max(0.35e-9, 2 / target)
    ip, im = min(127, i + 8), max(0, i - 8)
    # P steps first, from the operating codes (they settle within a period; a step that connects many
    # integral units leaves the ring drifting for a few periods: I steps later)
    plan = [("op", codes(band, i, n=n), SETTLE_OP), ("p0", codes(band, i, 0, n=n), SETTLE_OP),
            ("p30", codes(band, i, 30, n=n), SETTLE_OP), ("i_up", codes(band, ip, n=n), SETTLE_OP),
            ("i_dn", codes(band, im, n=n), SETTLE_OP)]
    if band < 63:
        plan.append(("b_up", codes(band + 1, i, n=n), SETTLE_OP_BAND))
    if band > 0:
        plan.append(("b_dn", codes(band - 1, i, n=n), SETTLE_OP_BAND))
    plan.append(("cal", codes(band, i, n=n, cal=1), SETTLE_OP_BAND))
    sched, windows, t = plan_phases([(name, c, settle, 2 * win if name == "cal" else win)
                                     for name, c, settle in plan])
    probes = ring_probes(dco) + [f"v(xf.{nets['dcoa']})", f"v(xf.{nets['dcob']})", f"v(xf.{nets['div']})",
                                 "v(divr)", "v(xf.xtdcfront.l1)", "v(xf.xtdcfront.l2)",
                                 "v(xf.xtdcfront.l3)", "v(xf.xtdcfront.vm)"]
    _, wall = run_trap_then_gear(corner, dco_deck(corner, "fit_dco_top", ports, sched, t, probes, f"{tag}.raw"), tag)
    w = read_raw(corner.folder / f"{tag}.raw")
    vdd = corner.vdd
    e = ring_edges(w, dco, vdd)
    f = {name: phase_freq(e, *windows[name], f"{tag}, phase {name}") for name, _, _ in plan}
    out = {"band": band, "i": i, "f_op": f["op"], "wall": wall, "f": f,
           "ki": (f["i_up"] - f["i_dn"]) / (ip - im), "kp": (f["p30"] - f["p0"]) / 30}
    out["kb_up"] = f["b_up"] / f["op"] - 1 if "b_up" in f else float("nan")
    out["kb_dn"] = 1 - f["b_dn"] / f["op"] if "b_dn" in f else float("nan")
    # at the top band (bottom band) there is no band above (below): the step the other way stands in, as
    # the logic's own calibration measures it (the band step differentially, one way), and the log says so
    if "b_up" not in f and "b_dn" in f:
        out["kb_up"] = out["kb_dn"]
        print(f"fit: band {band} is the top band: its band step is read one band down", flush=True)
    if "b_dn" not in f and "b_up" in f:
        out["kb_dn"] = out["kb_up"]
        print(f"fit: band {band} is the bottom band: its band step is read one band up", flush=True)
    # duty in CAL mode: at the line's first taps against VM (what the flops compare), and at the DCO's tap
    t = w["time"]
    s, ws, we = windows["cal"]

    def duty(v, level):
        r = crossings(t, v, level, rising=True)
        fl = crossings(t, v, level, rising=False)
        r = r[(r > ws) & (r < we)]
        highs = [fl[fl > x][0] - x for x in r[:-1] if len(fl[fl > x])]
        per = np.diff(r)
        if len(per) < 2:
            raise SimError(f"{tag}: fewer than three periods at the TDC's line in CAL mode")
        return float(np.mean(highs[:len(per)]) / np.mean(per) * 100)

    vm = w["v(xf.xtdcfront.vm)"]
    out["duty_taps"] = [duty(w[f"v(xf.xtdcfront.l{k})"] - vm, 0.0) for k in (1, 2, 3)]
    out["duty_outb"] = duty(w[f"v(xf.{nets['dcob']})"], vdd / 2)
    out["duty_outa"] = duty(w[f"v(xf.{nets['dcoa']})"], vdd / 2)
    # DIVR: from the DCO's rising edge at OUTA that switched DIV, and from its falling edge before DIVR
    da_r = crossings(t, w[f"v(xf.{nets['dcoa']})"], vdd / 2, rising=True)
    da_f = crossings(t, w[f"v(xf.{nets['dcoa']})"], vdd / 2, rising=False)
    dv = crossings(t, w[f"v(xf.{nets['div']})"], vdd / 2, rising=True)
    dr = crossings(t, w["v(divr)"], vdd / 2, rising=True)
    rise, fall = [], []
    for x in dv[dv > 0.8e-9]:
        after = dr[dr > x]
        before = da_r[da_r < x]
        if not len(after) or not len(before):
            continue
        rise.append(after[0] - before[-1])
        fall.append(after[0] - da_f[da_f < after[0]][-1])
    if not rise and n == 26:
        raise SimError(f"{tag}: no DIV edge followed by a DIVR edge (divider at N = {n})")
    # at N = 16 the run may end before the divider's first whole cycle after its start (noted, no figure)
    out["t_divr"] = float(np.median(rise)) if rise else float("nan")
    out["t_divr_fall"] = float(np.median(fall)) if fall else float("nan")
    out["n_divr"] = len(rise)
    return out


def run_trap_then_gear(corner, text, name):
    """Run deck NAME under its own trap integration; where trap stops on "timestep too small", run the same
    deck once more under gear as NAME_gear, and print that it did. The top-level decks' REF input (ref_in,
    200 ohm into the reference buffer) stopped so at ff with the band bank's bit 4 complemented (the fault
    band_bit4_complement, CI's run of commit c0f35b1), where the same deck ran through at every corner
    without it; gear is the tdc bench's method."""
    try:
        return corner.run(text, name)
    except SimError as err:
        if "imestep too small" not in str(err) or ".options method=trap" not in text:
            raise
        print(f"model_fit: {name} at {corner.name} stopped under trap on a too small time step (its log "
              f"{name}.log); the same deck runs again under gear as {name}_gear", flush=True)
        return corner.run(text.replace(".options method=trap", ".options method=gear"), f"{name}_gear")


def tempco_deck(corner, dco, ports, band, i, temp, tag):
    """The 6.5 GHz codes at the die temperature TEMP: the frequency (Hz) and the run's wall time."""
    sched, windows, tstop = plan_phases([("op", codes(band, i), 0.0, max(0.6e-9, 4 / (26 * F_REF)))])
    _, wall = corner.run(dco_deck(corner, "fit_dco_table", ports, sched, tstop, ring_probes(dco), f"{tag}.raw",
                                  temp=temp), tag)
    w = read_raw(corner.folder / f"{tag}.raw")
    return phase_freq(ring_edges(w, dco, corner.vdd), *windows["op"], tag), wall


def top_nets():
    """The top level's nets on the DCO's three taps and the divider's output (lower case, as probed)."""
    _, abody = _subckt(ROOT / "spice/adpll.sp", "adpll")
    dports, _ = _subckt(ROOT / "spice/dco.sp", "dco")
    vports, _ = _subckt(ROOT / "spice/div.sp", "div")
    d = dict(zip([p.upper() for p in dports], [x for x in _instance(abody, "dco")[0][1:] if "=" not in x][:-1]))
    v = dict(zip([p.upper() for p in vports], [x for x in _instance(abody, "div")[0][1:] if "=" not in x][:-1]))
    return {"dcoa": d["OUTA"].lower(), "dcob": d["OUTB"].lower(), "dcoc": d["OUTC"].lower(),
            "div": v["DIV"].lower()}


# ---------------------------------------------------------------- the fit

def fit(corner, jobs=2):
    """Run the block decks at CORNER (a spicerun.Corner, or a corner's name: its folder is then
    build/fit/<name>) and return the parameters: the parameter file's keys (model/model_pkg.sv), the
    further figures the decks give, 'log' (lines saying what each deck read) and 'fit_wall_s' ({deck: wall
    seconds}, with 'total'). JOBS: ngspice runs at once (2, the bench's; 1 runs the two lanes one after the
    other)."""
    if isinstance(corner, str):
        corner = Corner(corner, ROOT / "build/fit" / corner)
    start = time.time()
    net, dco, ports = fit_netlist()
    (corner.folder / "fit_netlist.sp").write_text(net)
    nets = top_nets()
    log, walls = [], {}
    done = {}
    table_ready = concurrent.futures.Future()

    def lane_a():
        f_table, walls["dco_table"] = band_table(corner, dco, ports)
        bands = {k: op_band(f_table, n * F_REF) for k, (n, _) in TARGETS.items()}
        table_ready.set_result((f_table, bands))
        first = op_first(corner, dco, ports, bands["n26"], 26, "op1_n26")
        walls["op1_n26"] = first["wall"]
        done["first_n26"] = first
        second = op_second(corner, dco, ports, nets, bands["n26"], first["i"], 26, "op2_n26")
        walls["op2_n26"] = second["wall"]
        done["n26"] = second
        temp = corner.temp + (TEMP_STEP if corner.temp < 42.5 else -TEMP_STEP)
        done["f_temp"], walls["tempco_dt"] = tempco_deck(corner, dco, ports, bands["n26"], first["i"], temp,
                                                         "tempco_dt")
        done["temp2"] = temp
        done["f_temp0"], walls["tempco_t0"] = tempco_deck(corner, dco, ports, bands["n26"], first["i"],
                                                          corner.temp, "tempco_t0")

    def lane_b():
        tdc, w = tdc_fit(corner, log)
        walls.update(w)
        done["tdc"] = tdc
        f_table, bands = table_ready.result()
        first = op_first(corner, dco, ports, bands["n16"], 16, "op1_n16")
        walls["op1_n16"] = first["wall"]
        done["first_n16"] = first
        second = op_second(corner, dco, ports, nets, bands["n16"], first["i"], 16, "op2_n16")
        walls["op2_n16"] = second["wall"]
        done["n16"] = second

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        if jobs == 1:
            lanes = [pool.submit(lambda: (lane_a(), lane_b()))]
        else:
            lanes = [pool.submit(lane_a), pool.submit(lane_b)]
        for job in concurrent.futures.as_completed(lanes):
            if job.exception():
                corner.stop_all()
                if not table_ready.done():                # the other lane may wait on it
                    table_ready.set_exception(SimError("the other lane failed"))
                raise job.exception()
    f_table, bands = table_ready.result()
    d = {"corner": corner.name, "temp_c": corner.temp, "vdd_v": corner.vdd}
    for b in range(64):
        d[f"f_band_ghz_{b}"] = f_table[b] / 1e9
    for key in ("n16", "n26"):
        op, first = done[key], done[f"first_{key}"]
        n = TARGETS[key][0]
        d[f"kp_mhz_{key}"] = op["kp"] / 1e6
        d[f"ki_mhz_{key}"] = op["ki"] / 1e6
        d[f"band_{key}"] = op["band"]
        d[f"i_{key}"] = op["i"]
        d[f"kb_pct_{key}"] = op["kb_up"] * 100
        d[f"kb_dn_pct_{key}"] = op["kb_dn"] * 100
        d[f"f_op_ghz_{key}"] = op["f_op"] / 1e9
        d[f"s_{key}"] = (n * F_REF - op["f_op"]) / op["kp"]
        d[f"kb_i_{key}"] = op["kb_up"] * op["f_op"] / op["ki"]
        d[f"ki_kp_{key}"] = op["ki"] / op["kp"]
        d[f"duty_taps_pct_{key}"] = op["duty_taps"]
        d[f"duty_outb_pct_{key}"] = op["duty_outb"]
        d[f"t_divr_ps_{key}"] = op["t_divr"] * 1e12
        d[f"t_divr_fall_ps_{key}"] = op["t_divr_fall"] * 1e12
        # the band table against the operating point's own run, brought to I = 64 by its ki: the table's
        # error there (its windows are short, and a band step leaves the ring settling for a while)
        f64 = op["f_op"] - op["ki"] * (op["i"] - I_MID)
        d[f"table_err_pct_{key}"] = (f_table[op["band"]] / f64 - 1) * 100
        log.append(f"{key}: band {op['band']}, I {op['i']} (first pass: {first['f_i40'] / 1e9:.4f}, "
                   f"{first['f_i64'] / 1e9:.4f}, {first['f_i88'] / 1e9:.4f} GHz at I = 40, 64, 88); phases "
                   + ", ".join(f"{k} {v / 1e9:.5f}" for k, v in op["f"].items()) + " GHz; "
                   f"{op['n_divr']} DIVR edges")
    d["duty_pct"] = done["n26"]["duty_taps"][0]
    d["t_divr_ps"] = done["n26"]["t_divr"] * 1e12
    d.update(done["tdc"])
    d["tempco_ppm_c"] = (done["f_temp"] / done["f_temp0"] - 1) / (done["temp2"] - corner.temp) * 1e6
    d["tempco_t2_c"] = done["temp2"]
    walls["total"] = time.time() - start
    d["fit_wall_s"] = walls
    d["log"] = log
    d["folder"] = str(corner.folder)
    return d


# the parameter file's keys (model/model_pkg.sv), in the file's order; the rest of the dict goes below them
# as comments ("further figures"), so that the model reads only what it knows
KEYS = (["corner", "temp_c", "vdd_v"] + [f"f_band_ghz_{b}" for b in range(64)]
        + ["kp_mhz_n16", "ki_mhz_n16", "kp_mhz_n26", "ki_mhz_n26", "band_n16", "i_n16", "band_n26", "i_n26",
           "kb_pct_n16", "kb_pct_n26", "duty_pct", "tdc_step_ps", "tdc_range_ps", "tdc_lock_offset_ps",
           "t_refbuf_ps", "t_divr_ps", "tempco_ppm_c"])

NOTES = {
    "f_band_ghz_0": "DCO frequency at each band, I = 64, P = 15 (band table, one transient)",
    "kp_mhz_n16": "proportional step, (f(P=30) - f(P=0)) / 30, at the 4.0 GHz codes",
    "ki_mhz_n16": "integral step, (f(I+8) - f(I-8)) / 16, at the 4.0 GHz codes",
    "band_n16": "band the band search ends on for 4.0 GHz (nearest at I = 64, P = 15)",
    "i_n16": "integral code where the loop sits for 4.0 GHz (P = 15 +- the integrator's share)",
    "kb_pct_n16": "band step there: f(band+1) / f(band) - 1 at that I, P = 15",
    "duty_pct": "DCO high time at the TDC line's first tap (L1 against VM), CAL = 1, 6.5 GHz codes",
    "tdc_step_ps": "(t(L32) - t(L1)) / 31, tap crossings through VM of one REF edge",
    "tdc_range_ps": "t(L32) - t(L1): span from the first flop's tap to the last's",
    "tdc_lock_offset_ps": "t(REF) - t(DIVR), mid-swing edges at the TDC's ports, at the middle of code 16",
    "t_refbuf_ps": "REF_IN (after the source's 200 ohm) to REF, rising, mid-swing",
    "t_divr_ps": "DCO rising edge at OUTA that switches DIV to DIVR's rising edge, at the 6.5 GHz codes",
    "tempco_ppm_c": "DCO frequency at the 6.5 GHz codes, two temperatures 25 C apart (runs tempco_t0, tempco_dt)",
}


def _fmt(v):
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    if isinstance(v, (list, tuple)):
        return ", ".join(_fmt(x) for x in v)
    if isinstance(v, float):
        return f"{v:.7g}"
    return str(v)


def write_params(path, d, made_by=None):
    """Write the parameter file (model/model_pkg.sv): the keys first, then the further figures and each
    deck's wall time as comments."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    head = made_by or (f"made by benches/model_fit.py at corner {d['corner']} (schematic block decks), "
                       f"run {d.get('folder', '?')}")
    lines = [f"# {head}", "# every figure: schematic (leaf cells' transistor netlists, wire loads), ngspice at the corner"]
    for key in KEYS:
        if key in NOTES:
            lines.append(f"# {NOTES[key]}")
        lines.append(f"{key} = {_fmt(d[key])}")
    lines.append("# further figures of the fit (not read by the model)")
    for key, v in d.items():
        if key in KEYS or key in ("log", "fit_wall_s", "folder"):
            continue
        lines.append(f"#   {key} = {_fmt(v)}")
    walls = d.get("fit_wall_s", {})
    lines.append("# wall time of each deck, s: " + ", ".join(f"{k} {v:.1f}" for k, v in walls.items()))
    path.write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="corner when run by hand (signoff sets its own)")
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                    help="ngspice runs at once (2; 1 runs the decks one after the other)")
    ap.add_argument("--out", help="parameter file (default build/fit/<corner>/params.txt); the decks run in "
                                  "its folder")
    args = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        corner = Corner()
        out = Path(args.out) if args.out else corner.folder / "params.txt"
    else:
        out = Path(args.out) if args.out else ROOT / "build/fit" / args.corner / "params.txt"
        corner = Corner(args.corner, out.resolve().parent)
    try:
        d = fit(corner, args.jobs)
    except SimError as err:
        print(f"model_fit: FAILED at {corner.name}: {err}", file=sys.stderr)
        return 1
    write_params(out, d)
    for line in d["log"]:
        print(line)
    print(out.read_text(), end="")
    print(f"fit_wall_s = {d['fit_wall_s']['total']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
