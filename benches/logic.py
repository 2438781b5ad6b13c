#!/usr/bin/env python3
"""The logic bench: the shipped logic closed around the real-number model, self-checking, and the reset test.

    python3 benches/logic.py                     what signoff runs (command bench, no corners)
    python3 benches/logic.py --sets tt,ss,ff     by hand, with tt too
    make logic-bench                             the same as the first

Builds benches/logic_bench.sv around model/adpll_model.sv and the logic in rtl/ (Verilator, two build jobs)
into build/logicbench/, then runs every case of benches/logic_bench.sv (its header says what each checks)
with each parameter set, two runs at a time:
  ss, ff   tests/cases/model_params_ss.txt and _ff.txt: the block parameters that benches/model_fit.py
           measured at the corner extremes from schematic block decks (each file names its run);
  calfail  case 2 on each set's file with the overrides of tests/cases/logic_calfail.txt (a TDC line shorter
           than the DCO's half period at N = 16), merged into build/logicbench/SET/params_calfail.txt.
Then `make reset-test` (Icarus; its figure reset_unknowns).

Prints a line per case and parameter set ("logic case SET NAME: pass" or "... MISS: reasons"), then
  failures = N          failed checks over every case at every parameter set, but the listed misses
  listed_misses = N     failed checks that tests/cases/logic_listed_misses.txt lists (cases of the project's
                        own that stay in as misses, each with its reason; printed, and kept in signoff/pending)
  reset_unknowns = N    from make reset-test: a missing or unparsed figure stops the bench, never a zero
  logic_wall_s = T      the bench's wall time
  logic_cpu_s = T       CPU time of its simulations and builds
Exits non-zero only when it can't run: a missing file, a failed build, a run that crashes or ends without
its last line, a reset test without its figure. A case that fails is a miss counted in failures.
Every figure here comes from the model (block parameters from schematic block decks) or from RTL.
"""
import argparse
import concurrent.futures
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_PKG = ["model/model_pkg.sv", "model/adpll_model.sv"]   # the rest of model/ and rtl/ found by module name
TOP_SV = "benches/logic_bench.sv"
CALFAIL = "tests/cases/logic_calfail.txt"
LISTED = "tests/cases/logic_listed_misses.txt"

# Cases: (name, plusargs). Case 1 at N = 16, 20 and 26 at three start phases across the reference period.
CASES = (
    [(f"cold_n{n}_ph{ph:.2f}", {"case": "cold", "n": n, "phase": ph})
     for n in (16, 20, 26) for ph in (0.0, 0.37, 0.74)]
    + [("calfail_n16", {"case": "calfail", "n": 16, "phase": 0.0}),
       ("gains_n26", {"case": "gains", "n": 26}),
       ("nsel_n26", {"case": "nsel", "n": 26}),
       ("refstop_n26", {"case": "refstop", "n": 26, "stop_us": 2.0}),
       ("temp_ramp_n26", {"case": "temp", "n": 26, "ramp_us": 100.0}),
       ("qedge_n16", {"case": "qedge", "n": 16, "phase": 0.2, "seed": 16}),
       ("qedge_n26", {"case": "qedge", "n": 26, "phase": 0.6, "seed": 26})])

# The reference's faults (design review R25, R26): the reference stopping, a missing pulse, a runt, a loss
# of lock, each at N = 16 and 26 (refstop_n26 above is the first of them).
CASES += (
    [("refstop_n16", {"case": "refstop", "n": 16, "stop_us": 2.0})]
    + [(f"{c}_n{n}", {"case": c, "n": n}) for c in ("refmiss", "refrunt", "lockloss") for n in (16, 26)])
# The hand-over's residual (design review R24): a run per direction and N, eight hand-overs each.
CASES += [(f"handover_{d}_n{n}", {"case": "handover", "n": n, "up": int(d == "up")})
          for n in (16, 26) for d in ("up", "down")]

RUN_TIMEOUT_S = 900     # a safety net only: every case ends by simulated time


class BenchError(Exception):
    """The bench can't run."""


def sources(rtl):
    srcs = [ROOT / p for p in MODEL_PKG + [TOP_SV]]
    srcs += sorted((ROOT / "model").glob("*.sv")) + sorted(Path(rtl).glob("*.sv"))
    return srcs


def build(out, rtl):
    """Verilator build of benches/logic_bench.sv, redone when a source is newer than the binary."""
    obj = out / "obj"
    exe = obj / "Vlogic_bench"
    log = out / "build.log"
    if exe.exists() and all(p.stat().st_mtime < exe.stat().st_mtime for p in sources(rtl)):
        return exe
    # -fno-life: Verilator 5.046's life-variable pass folds a counter that an `initial` block zeroes and
    # another process (an always block or fork with timing) increments into its initial value where a
    # third process reads it (the invariant's count read 0 after 50000 updates; the model's n_assert
    # read na_dco alone, the other blocks' reports folded to 0).
    cmd = ["verilator", "--binary", "--timing", "--assert", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-Wno-TIMESCALEMOD", "-Wno-ZERODLY", "-fno-life", "--top-module", "logic_bench",
           "-y", str(rtl), "-y", str(ROOT / "model"), "+libext+.sv",
           "-Mdir", str(obj), "-o", "Vlogic_bench"] + [str(ROOT / p) for p in MODEL_PKG + [TOP_SV]]
    if exe.exists():
        exe.unlink()
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=out)
    text = log.read_text()
    if "march=native" in text:
        raise BenchError("-march=native in the logic bench's build")
    if r.returncode != 0 or not exe.exists():
        raise BenchError(f"the logic bench does not build (see {log}):\n" + "\n".join(text.splitlines()[-20:]))
    return exe


def read_keys(path):
    """key = value lines of a parameter file, in order (comments dropped)."""
    out = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("#", 1)[0].strip()
        if not s:
            continue
        m = re.match(r"^(\S+)\s*=\s*(\S+)$", s)
        if not m:
            raise BenchError(f"{path}: line not read: {raw}")
        out.append((m.group(1), m.group(2)))
    return out


def merge_calfail(base, dest):
    """The corner's file with the case file's overrides; written to dest, naming both."""
    over = dict(read_keys(ROOT / CALFAIL))
    keys = read_keys(base)
    have = {k for k, _ in keys}
    missing = [k for k in over if k not in have]
    if missing:
        raise BenchError(f"{CALFAIL} overrides keys that {base} lacks: {missing}")
    lines = [f"# generated by benches/logic.py: {base} with the overrides of {CALFAIL} (logic bench, case 2)"]
    lines += [f"{k} = {over.get(k, v)}" for k, v in keys]
    dest.write_text("\n".join(lines) + "\n")
    return dest


def run_case(exe, workdir, name, args, params):
    log = workdir / f"{name}.log"
    cmd = [str(exe), f"+params={params}"] + [f"+{k}={v}" for k, v in args.items()]
    t0 = time.time()
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        try:
            r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=workdir, timeout=RUN_TIMEOUT_S)
            rc = r.returncode
        except subprocess.TimeoutExpired:
            rc = "timeout"
    text = log.read_text()
    checks = re.findall(r"^check (\S+) (PASS|FAIL) ?(.*)$", text, re.M)
    done = re.search(r"^case_done$", text, re.M) is not None
    return {"name": name, "log": log, "rc": rc, "done": done, "checks": checks, "wall": time.time() - t0}


def reset_test():
    """make reset-test (the logic helper's Icarus test): its reset_unknowns figure, or a BenchError."""
    try:
        r = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True,
                           timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"make reset-test did not end within {RUN_TIMEOUT_S} s")
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", r.stdout, re.M)
    if len(found) != 1:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
        raise BenchError(f"make reset-test gave no reset_unknowns figure (exit {r.returncode}):\n{tail}")
    return int(found[0])


def read_listed():
    """(set, case, check) -> reason, from the listed misses' file: one a line, 'SET CASE CHECK reason'."""
    out = {}
    for raw in (ROOT / LISTED).read_text().splitlines():
        s = raw.split("#", 1)[0].strip()
        if not s:
            continue
        f = s.split(None, 3)
        if len(f) < 4:
            raise BenchError(f"{LISTED}: line not read (SET CASE CHECK reason): {raw}")
        out[(f[0], f[1], f[2])] = f[3]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--sets", default="ss,ff", help="parameter sets, tests/cases/model_params_SET.txt (ss,ff)")
    ap.add_argument("--params", action="append", default=[], metavar="SET=FILE",
                    help="another file for a set (while the committed ones are missing; never for sign-off)")
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="the logic's folder (rtl/)")
    ap.add_argument("--out", default=str(ROOT / "build" / "logicbench"))
    ap.add_argument("--only", default="", help="comma-separated case names (by hand)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-reset", action="store_true", help="leave out the reset test (by hand)")
    a = ap.parse_args()
    t0 = time.time()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    sets = [s for s in a.sets.split(",") if s]
    files = {s: ROOT / "tests" / "cases" / f"model_params_{s}.txt" for s in sets}
    for p in a.params:
        s, _, f = p.partition("=")
        files[s] = Path(f).resolve()
    for s in sets:
        if not files[s].exists():
            raise BenchError(f"parameter file of set {s} missing: {files[s]}")
        print(f"logic set {s}: {files[s].relative_to(ROOT) if files[s].is_relative_to(ROOT) else files[s]}")
        for line in files[s].read_text().splitlines()[:3]:
            if line.startswith("#"):
                print(f"  {line}")
    if not (ROOT / CALFAIL).exists():
        raise BenchError(f"case file missing: {CALFAIL}")
    if not (ROOT / LISTED).exists():
        raise BenchError(f"listed misses' file missing: {LISTED}")
    listed = read_listed()

    exe = build(out, Path(a.rtl).resolve())

    jobs = []
    for s in sets:
        wd = out / s
        wd.mkdir(exist_ok=True)
        calfail = merge_calfail(files[s], wd / "params_calfail.txt")
        for name, args in CASES:
            if a.only and name not in a.only.split(","):
                continue
            params = calfail if args["case"] == "calfail" else files[s]
            jobs.append((s, name, args, params, wd))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(run_case, exe, wd, name, args, params): (s, name) for s, name, args, params, wd in jobs}
        for f in concurrent.futures.as_completed(futs):
            results[futs[f]] = f.result()

    broken = []
    failures = 0
    n_listed = 0
    for s, name, _, _, _ in jobs:
        r = results[(s, name)]
        if not r["done"] or r["rc"] != 0:
            broken.append(f"{s} {name}: exit {r['rc']}, {'' if r['done'] else 'no case_done, '}see {r['log']}")
            continue
        fails = [(c, d) for c, res, d in r["checks"] if res == "FAIL" and (s, name, c) not in listed]
        lfails = [(c, d) for c, res, d in r["checks"] if res == "FAIL" and (s, name, c) in listed]
        passed = {c for c, res, _ in r["checks"] if res == "PASS"}
        failures += len(fails)
        n_listed += len(lfails)
        if fails:
            print(f"logic case {s} {name}: MISS ({len(fails)} of {len(r['checks'])} checks): "
                  + "; ".join(f"{c}: {d}" for c, d in fails))
        elif not lfails:
            print(f"logic case {s} {name}: pass ({len(r['checks'])} checks)")
        for c, d in lfails:
            print(f"logic case {s} {name}: LISTED MISS {c}: {d} (listed: {listed[(s, name, c)]})")
        for (ls, ln, lc) in listed:
            if (ls, ln) == (s, name) and lc in passed:
                print(f"logic case {s} {name}: the listed miss {lc} is met now: remove it from {LISTED}")
    if broken:
        raise BenchError("runs that crashed or did not finish:\n  " + "\n  ".join(broken))

    print(f"failures = {failures}")
    print(f"listed_misses = {n_listed}")
    if not a.no_reset:
        print(f"reset_unknowns = {reset_test()}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_wall_s = {time.time() - t0:.1f}")
    print(f"logic_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"logic runs in {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"logic bench can't run: {e}", file=sys.stderr)
        sys.exit(2)
