#!/usr/bin/env python3
"""The shipped logic through the stock ORFS flow for ASAP7, then its sign-off timing, routing and power.

Runs ORFS (flow/config.mk, flow/constraint.sdc; flow/fastest_divr.sdc joins at sign-off) from a clean work
folder to the routed design and its abstract views (stopping after synthesis where the synthesized netlist
misses setup by more than the flow's repairs recover, FAIL_FAST_PS), then OpenROAD on the routed database
with the extracted parasitics: setup at the slow Liberty corner and hold at the fast one, each alone in its
session, with the SDC's 5 % derate; the detailed router's violations; the standard cells (fill, tap and
decap left out) and their area; the logic's power at 250 MHz at the typical Liberty corner. Prints `name = value` lines.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "adpll_logic"
LIB_DIR = "platforms/asap7/lib/NLDM"
LIBS = {"slow": "SS", "fast": "FF", "typ": "TT"}
# Sign-off timing's derate (architecture, how each row is measured), in per cent of every delay; the SDC
# gives the flow's repairs the same.
DERATE_PCT = 5
# The flow stops after synthesis where the synthesized netlist (ideal clocks, no wires) misses setup at the
# slow corner by more than this: the flow's repairs recovered 0.46 ns on this logic at most (floorplan to
# detailed placement, flow bench runs of 22 Dec), so such a netlist can't close, and its figure is the
# bench's setup_slack_ps.
FAIL_FAST_PS = -1000
# Switching activity for the power figure, in lock: the TDC word moves a code or two a cycle around
# code 16 (one or two of its 32 bits toggle a REFB cycle, 0.05 a bit), the register port and reset are
# idle; everything inside follows from these and the registers by OpenSTA's propagation.
ACTIVITY = {"q_tdc*": 0.05, "reg_*": 0.0, "rstn": 0.0}
# The flow's CPU priority (a nice increment, inherited by ORFS's tools): in CI it runs beside some thirty
# analog runs, and at the normal priority its synthesis took 28 minutes of wall time against 2.5 alone
# (design notes, CI's run of commit 5f72ed5, failure 2); the flow's chain is as long as the loops', whose
# runs take the same increment (benches/loop.py).
PRIORITY = -10

STA = """
foreach f {{{libs}}} {{ read_liberty $f }}
read_db {odb}
read_sdc {sdc}
read_sdc {sdc_fast}
{wires}set_timing_derate -early {early}
set_timing_derate -late {late}
{body}
"""
SETUP = """
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 1
report_worst_slack -max -digits 3
report_tns -digits 3
# the band-search count's Gray crossing into REFB (design review R10): its own worst path
puts "gray crossing:"
report_checks -from [get_clocks divr] -to [get_cells {u_cnt.s1*}] -path_delay max -digits 1
"""
HOLD = """
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 1
report_worst_slack -min -digits 3
"""
POWER = """
set_power_activity -global -activity 0.1
{acts}
report_power
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {{
  set m [$inst getMaster]
  if {{[$m isFiller] || [$m getType] ne "CORE"}} continue
  if {{[string match "TAPCELL*" [$m getName]] || [string match "DECAP*" [$m getName]]}} continue
  incr cells
  set area [expr {{$area + [$m getWidth] * [$m getHeight] / 1e6}}]
}}
puts "cells $cells"
puts "area_um2 [format %.2f $area]"
"""


def libs(flow_home, corner):
    d = os.path.join(flow_home, LIB_DIR)
    return sorted(os.path.join(d, f) for f in os.listdir(d)
                  if re.match(rf"asap7sc7p5t_\w+_LVT_{LIBS[corner]}_nldm_\d+\.lib(\.gz)?$", f))


def openroad(work, name, script):
    path = os.path.join(work, f"signoff_{name}.tcl")
    with open(path, "w") as f:
        f.write(script)
    log = os.path.join(work, f"signoff_{name}.log")
    with open(log, "w") as out:
        rc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", path], stdout=out,
                            stderr=subprocess.STDOUT, cwd=work).returncode
    text = open(log).read()
    if rc != 0 or re.search(r"^\[ERROR", text, re.M):
        sys.exit(f"flow: OpenROAD's {name} session failed (rc {rc}): see {log}")
    fig = dict(re.findall(r"^(\w+) (-?[\d.]+)$", text, re.M))
    for key, pat in (("setup_slack_ps", r"^worst slack max (\S+)$"), ("setup_tns_ps", r"^tns max (\S+)$"),
                     ("gray_slack_ps", r"^gray crossing:$(?:(?!^worst).)*?^\s*(-?[\d.]+)\s+slack \("),
                     ("hold_slack_ps", r"^worst slack min (\S+)$"),
                     ("power_uw", r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100")):
        m = re.search(pat, text, re.M | re.S)
        if m:
            fig[key] = float(m.group(1)) * (1e6 if key == "power_uw" else 1)
    return fig


def synth_slack(flow_home, work, res):
    """Worst setup slack of the synthesized netlist at the slow corner, ideal clocks and no wires."""
    script = STA.format(libs=" ".join(libs(flow_home, "slow")), odb=os.path.join(res, "1_synth.odb"),
                        sdc=os.path.join(ROOT, "flow", "constraint.sdc"),
                        sdc_fast=os.path.join(ROOT, "flow", "fastest_divr.sdc"), wires="",
                        early=1 - DERATE_PCT / 100, late=1 + DERATE_PCT / 100,
                        body="report_worst_slack -max -digits 3\n")
    fig = openroad(work, "synth_setup", script)
    if "setup_slack_ps" not in fig:
        sys.exit(f"flow: OpenROAD printed no worst slack for the synthesized netlist: see {work}/signoff_synth_setup.log")
    return fig["setup_slack_ps"]


def figures(flow_home, work, res, rep):
    """The routed design's timing, violations, cells, area and power, from OpenROAD."""
    odb, spef = os.path.join(res, "6_final.odb"), os.path.join(res, "6_final.spef")
    sdc = os.path.join(ROOT, "flow", "constraint.sdc")
    sdc_fast = os.path.join(ROOT, "flow", "fastest_divr.sdc")
    fig = {}
    for name, corner, body in (("setup", "slow", SETUP), ("hold", "fast", HOLD), ("power", "typ", POWER)):
        if name == "power":
            body = body.format(acts="\n".join(f"set_power_activity -input_ports [get_ports {{{p}}}] "
                                              f"-activity {a}" for p, a in ACTIVITY.items()))
        fig.update(openroad(work, name, STA.format(libs=" ".join(libs(flow_home, corner)), odb=odb,
                                                   sdc=sdc, sdc_fast=sdc_fast, body=body,
                                                   wires=f"read_spef {spef}\nset_propagated_clock [all_clocks]\n",
                                                   early=1 - DERATE_PCT / 100, late=1 + DERATE_PCT / 100)))

    drc = os.path.join(rep, "5_route_drc.rpt")
    if not os.path.isfile(drc):
        sys.exit(f"flow: the detailed router's report {drc} is missing")
    violations = len(re.findall(r"^\s*violation type", open(drc).read(), re.M | re.I))
    route_log = os.path.join(rep.replace("/reports/", "/logs/"), "5_2_route.log")
    counts = re.findall(r"Number of violations = (\d+)", open(route_log).read()) if os.path.isfile(route_log) else []
    if not counts or int(counts[-1]) != violations:
        sys.exit(f"flow: the router's last count ({counts[-1] if counts else 'none'} in {route_log}) and "
                 f"its report ({violations}) differ")
    keys = ("setup_slack_ps", "setup_tns_ps", "gray_slack_ps", "hold_slack_ps", "cells", "area_um2", "power_uw")
    lost = [k for k in keys if k not in fig]
    if lost:
        sys.exit(f"flow: OpenROAD printed no {', '.join(lost)}: see {work}/signoff_*.log")
    fig["route_violations"] = violations
    return fig


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", help="work folder, emptied first (default: $SIGNOFF_DIR/orfs under "
                    "signoff, else build/flow)")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", os.cpu_count())),
                    help="OpenROAD's threads (default: the machine's cores, or $FLOW_CORES)")
    ap.add_argument("--png", help="also write the routed layout's picture (the flow's own) here, 640 px wide")
    args = ap.parse_args()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(os.path.join(flow_home, "platforms", "asap7")):
        sys.exit("flow: FLOW_HOME does not name an ORFS flow folder with the asap7 platform")
    work = os.path.abspath(args.work or (os.path.join(os.environ["SIGNOFF_DIR"], "orfs")
                                         if os.environ.get("SIGNOFF_DIR") else
                                         os.path.join(ROOT, "build", "flow")))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    try:
        os.nice(PRIORITY)
        print(f"flow: ORFS runs at nice {os.nice(0)} (CI's critical path)", file=sys.stderr)
    except OSError:
        print(f"flow: nice {PRIORITY} not permitted here; ORFS keeps nice {os.nice(0)}", file=sys.stderr)
    start = time.time()
    env = dict(os.environ, TMPDIR="/tmp", TERM="dumb")
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
           f"NUM_CORES={args.cores}"]
    res = os.path.join(work, "results", "asap7", DESIGN, "base")
    rep = os.path.join(work, "reports", "asap7", DESIGN, "base")
    with open(os.path.join(work, "flow.log"), "w") as out:
        rc = subprocess.run(cmd + ["synth"], stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not os.path.isfile(os.path.join(res, "1_synth.odb")):
        sys.exit(f"flow: ORFS's synthesis failed (rc {rc}): see {os.path.join(work, 'flow.log')}")
    early = synth_slack(flow_home, work, res)
    print(f"synth_setup_slack_ps = {early:.1f}")
    if early < FAIL_FAST_PS:
        print(f"setup_slack_ps = {early:.1f}")
        print(f"flow: stopped after synthesis: the synthesized netlist misses setup at the slow corner by "
              f"{-early:.0f} ps (ideal clocks, no wires), beyond what the repairs recover "
              f"({-FAIL_FAST_PS} ps); setup_slack_ps is that netlist's, and nothing else is measured")
        print(f"wall_min = {(time.time() - start) / 60:.1f}")
        return
    with open(os.path.join(work, "flow.log"), "a") as out:
        rc = subprocess.run(cmd + ["generate_abstract"], stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    views = [f"{DESIGN}.lef", f"{DESIGN}_slow.lib", f"{DESIGN}_fast.lib", "6_final.v", "6_final.odb",
             "6_final.spef"]
    missing = [v for v in views if not os.path.isfile(os.path.join(res, v))]
    if rc != 0 or missing:
        sys.exit(f"flow: ORFS failed (rc {rc}; missing {', '.join(missing) or 'nothing'}): see "
                 f"{os.path.join(work, 'flow.log')}")
    flow_wall = time.time() - start

    fig = figures(flow_home, work, res, rep)
    print(f"setup_slack_ps = {float(fig['setup_slack_ps']):.1f}")
    print(f"setup_tns_ps = {float(fig['setup_tns_ps']):.1f}")
    print(f"hold_slack_ps = {float(fig['hold_slack_ps']):.1f}")
    print(f"gray_crossing_slack_ps = {float(fig['gray_slack_ps']):.1f}")
    print(f"route_violations = {fig['route_violations']}")
    print(f"cells = {int(float(fig['cells']))}")
    print(f"area_um2 = {float(fig['area_um2']):.1f}")
    print(f"power_uw = {float(fig['power_uw']):.1f}")
    print(f"flow_wall_min = {flow_wall / 60:.1f}")
    print(f"wall_min = {(time.time() - start) / 60:.1f}")
    if args.png:
        from PIL import Image
        im = Image.open(os.path.join(rep, "final_routing.webp.png")).convert("RGB")
        im = im.resize((640, round(640 * im.height / im.width)), Image.LANCZOS).quantize(colors=64)
        im.save(args.png, optimize=True)
    print(f"views: routed netlist {res}/6_final.v, LEF abstract {res}/{DESIGN}.lef, Liberty timing models "
          f"{res}/{DESIGN}_slow.lib and {res}/{DESIGN}_fast.lib")


if __name__ == "__main__":
    main()
