"""The margins target (`make margins`, issue 7): the benches that bear on range, TDC step, spur, bandwidth,
jitter, supply pushing and output duty, run with every wire load doubled at every corner, beside the
nominal figures; writes docs/margins.md.

On this kit no analog block is drawn, so the layout's step is stood in by the wire loads: every local net
of the schematics and benches carries `wire` farads (0.15 fF at every corner, times cscale), and this
script runs each bench with `--at wire=0.3e-15`:

    signoff sim signoff/adpll.toml BENCH --corner C --at wire=0.3e-15 --out build/margins/BENCH_C

at most --jobs ngspice runs at once (the loop bench counts as two: it runs its two decks side by side),
longest first. After each run it checks that the doubled wire reached every deck of the run (the header's
`.param wire=`: run.sp for a deck bench, header*.spice and every deck that includes one for a command
bench), then reads the figures as signoff prints them ("name = number") from the run's post.log and
command.log.

The nominal figures come from (--nominal):
  - a signoff report (default build/signoff/adpll/report.json, the last `signoff run`): the figures from
    the logs beside it (spec/BENCH/CORNER/); its date is the report's, and its commit the last one before
    that date (signoff does not store the commit);
  - `run`: nominal runs made here first, build/margins/nominal/BENCH_C;
  - a folder of such nominal runs made before (BENCH_C in it).

A run that fails (signoff's exit status, no log, a time-out, the wire not reaching a deck) gives rows
"failed" with its reason, never a gap; a figure that a run did not print is "not printed". The script
exits non-zero when any run failed, after writing the table.

    python3 benches/margins.py [--jobs 6] [--nominal build/signoff/adpll/report.json | run | DIR]
                               [--benches dco,tdc,...] [--corners tt,ss,ff] [--doc docs/margins.md] [--reuse]
"""
import argparse
import datetime as dt
import json
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/adpll.toml"
NOMINAL_WIRE = 0.15e-15
CORNERS = ["tt", "ss", "ff"]

# Benches in the order of the table; slots: ngspice runs a bench keeps busy at once; minutes: a corner's
# wall time on a quiet machine (architecture section 7 and the recorded runs), to start the longest first.
BENCHES = {
    "dco": {"slots": 1, "minutes": 15},
    "tdc": {"slots": 1, "minutes": 15},
    "tdc_mismatch": {"slots": 1, "minutes": 10},
    "div": {"slots": 1, "minutes": 7},
    "model": {"slots": 1, "minutes": 10},
    "loop": {"slots": 2, "minutes": 27},
}

# (bench, figure, label, source, required): required figures that a good run does not print are failures;
# the others are printed by later benches or on some corners only, and read "not printed" when absent.
FIGURES = [
    ("dco", "f_min_ghz", "DCO f_min (GHz)", "schematic", True),
    ("dco", "f_max_ghz", "DCO f_max (GHz)", "schematic", True),
    ("dco", "overlap_pct", "DCO band overlap (%)", "schematic", True),
    ("dco", "push_mhz_per_mv_op65", "DCO supply pushing at the 6.5 GHz code (MHz/mV)", "schematic", False),
    ("tdc", "step_ps", "TDC step (ps)", "schematic", True),
    ("tdc", "range_ps", "TDC range (ps)", "schematic", True),
    ("tdc_mismatch", "dnl_lsb", "TDC DNL, worst of ten seeds (LSB)", "schematic", True),
    ("model", "bw_n16_mhz", "bandwidth, N = 16 (MHz)", "model", True),
    ("model", "bw_n26_mhz", "bandwidth, N = 26 (MHz)", "model", True),
    ("model", "peak_n16_db", "peaking, N = 16 (dB)", "model", True),
    ("model", "peak_n26_db", "peaking, N = 26 (dB)", "model", True),
    ("model", "rj_ps", "random jitter, 10 kHz to 100 MHz (ps, estimate)", "model", False),
    ("loop", "spur_dbc", "reference spur (dBc)", "schematic", True),
    ("loop", "spur_any_dbc", "largest spur up to f_ref/2 (dBc)", "schematic", False),
    ("loop", "spur_any_offset_mhz", "its offset (MHz)", "schematic", False),
    ("loop", "code_err_lsb", "code error, held window (LSB)", "schematic", True),
    ("loop", "power_mw", "power in lock (mW)", "schematic", True),
    ("div", "clkout_duty_pct", "CLKOUT duty at 6.5 / 4.0 GHz (%)", "schematic", True),
]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$")
WIRE = re.compile(r"^\s*\.param\s+wire\s*=\s*([^\s]+)", re.I | re.M)
ANALYSIS = re.compile(r"^\s*\.?(tran|ac|dc|op|noise|run)\b", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I | re.M)


def configured_benches():
    """Bench name -> its [[bench]] table in the configuration."""
    with open(ROOT / CONFIG, "rb") as f:
        conf = tomllib.load(f)
    return {b["name"]: b for b in conf.get("bench", [])}


def bench_missing(bench, conf):
    """(why a bench can't run here, whether that is a failure), or None. A bench that the configuration
    does not name is not built yet (not a failure of this target); one it names whose files are missing
    can't run, and fails."""
    if bench not in conf:
        return f"the configuration ({CONFIG}) has no bench {bench}", False
    b = conf[bench]
    for key in ("deck", "post", "command"):
        if key not in b:
            continue
        for word in shlex.split(b[key]):
            if word.startswith("benches/") and not (ROOT / word).exists():
                return f"{word} (the bench's {key}) is missing", True
    return None


def read_figures(folder):
    """name -> [values] from a run folder's post.log and command.log, as signoff reads them."""
    figs = {}
    found = False
    for name in ("post.log", "command.log"):
        p = folder / name
        if not p.exists():
            continue
        found = True
        for line in p.read_text(errors="replace").splitlines():
            m = LINE.match(line)
            if m:
                figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return figs if found else None


def wire_check(folder, want):
    """(ok, text): the doubled wire in every deck of a run folder. A deck bench's run.sp carries the header
    itself; a command bench's decks include a header file (header*.spice) that carries it."""
    if not folder.exists():
        return False, "no run folder"
    headers = {}
    for h in folder.glob("header*.spice"):
        m = WIRE.search(h.read_text(errors="replace"))
        headers[h.name] = float(m.group(1)) if m else None
    # decks: the .sp files that run an analysis (a file of subcircuits alone, as model_fit.py's
    # fit_netlist.sp, is included by the decks and carries no header of its own)
    decks = [d for d in sorted(folder.glob("*.sp")) if ANALYSIS.search(d.read_text(errors="replace"))]
    if not decks:
        return False, "no deck in the run folder"
    bad, n = [], 0
    for d in decks:
        text = d.read_text(errors="replace")
        m = WIRE.search(text)
        vals = [float(m.group(1))] if m else []
        for inc in INCLUDE.findall(text):
            ip = Path(inc) if Path(inc).is_absolute() else folder / inc
            if ip.name.startswith("header") and ip.exists():
                m = WIRE.search(ip.read_text(errors="replace"))
                vals.append(float(m.group(1)) if m else None)
            elif ip.name in headers:
                vals.append(headers[ip.name])
        n += 1
        if not vals or any(v is None or abs(v / want - 1) > 1e-6 for v in vals):
            bad.append(f"{d.name} ({', '.join('none' if v is None else f'{v:g}' for v in vals) or 'no wire'})")
    if bad:
        return False, f"wire = {want:g} missing in {len(bad)} of {n} decks: {'; '.join(bad[:4])}"
    return True, f"wire = {want:g} in {n} of {n} decks"


class Run:
    def __init__(self, bench, corner, out, wire, conf):
        self.bench, self.corner, self.out, self.wire = bench, corner, out, wire
        self.conf = conf
        self.proc = None
        self.status = "waiting"
        self.reason = ""
        self.wall = self.cpu = None
        self.figures = None
        self.wire_text = ""

    @property
    def folder(self):
        """The run folder signoff made: spec/BENCH/CORNER, or CORNER_wire_VALUE under --at."""
        base = self.out / "spec" / self.bench
        name = self.corner if self.wire is None else f"{self.corner}_wire_{self.wire:g}"
        if (base / name).exists() or not base.exists():
            return base / name
        found = sorted(d for d in base.iterdir() if d.is_dir() and d.name.split("_")[0] == self.corner)
        return found[0] if len(found) == 1 else base / name

    def start(self):
        cmd = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--out", str(self.out.relative_to(ROOT))]
        if self.wire is not None:
            cmd += ["--at", f"wire={self.wire:g}"]
        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.log = self.out.parent / f"{self.out.name}.log"
        self.logf = open(self.log, "w")
        self.logf.write("$ " + " ".join(cmd) + "\n")
        self.logf.flush()
        self.t0 = time.time()
        limit = self.conf.get(self.bench, {}).get("minutes", 30)
        self.deadline = self.t0 + 60 * 2 * limit       # twice the configuration's minutes: then it's hung
        self.proc = subprocess.Popen(cmd, cwd=ROOT, stdout=self.logf, stderr=subprocess.STDOUT,
                                     start_new_session=True)
        self.status = "running"

    def poll(self):
        """True once finished; reaps the process and takes its CPU time."""
        pid, status, ru = os.wait4(self.proc.pid, os.WNOHANG)
        if pid == 0:
            if time.time() > self.deadline:
                os.killpg(self.proc.pid, 15)
                _, status, ru = os.wait4(self.proc.pid, 0)
                self.finish(status, ru, timed_out=True)
                return True
            return False
        self.finish(status, ru)
        return True

    def finish(self, status, ru, timed_out=False):
        self.logf.close()
        code = os.waitstatus_to_exitcode(status)
        self.proc.returncode = code
        stamp = {"exit": code, "wall_s": time.time() - self.t0, "cpu_s": ru.ru_utime + ru.ru_stime,
                 "timed_out": timed_out, "finished": dt.datetime.now(dt.timezone.utc).isoformat()}
        (self.out.parent / f"{self.out.name}.json").write_text(json.dumps(stamp, indent=1) + "\n")
        self.judge(stamp)

    def reuse(self):
        """--reuse: the result of an earlier run of this script in the same folder, if any."""
        self.log = self.out.parent / f"{self.out.name}.log"
        j = self.out.parent / f"{self.out.name}.json"
        if not j.exists() or not self.log.exists():
            return False
        self.judge(json.loads(j.read_text()))
        return True

    def judge(self, stamp):
        code, timed_out = stamp["exit"], stamp["timed_out"]
        self.wall, self.cpu = stamp["wall_s"], stamp["cpu_s"]
        self.figures = read_figures(self.folder)
        ok_wire, self.wire_text = wire_check(self.folder, self.wire if self.wire is not None else NOMINAL_WIRE)
        if timed_out:
            self.status, self.reason = "failed", f"time-out after {self.wall / 60:.0f} minutes"
        elif self.figures is None:
            self.status, self.reason = "failed", f"no post.log or command.log (exit {code}): {last_words(self.log)}"
        elif not ok_wire:
            self.status, self.reason = "failed", self.wire_text
        elif code != 0 and not run_printed_rows(self.log):
            self.status, self.reason = "failed", f"signoff exit {code}: {last_words(self.log)}"
        else:
            # signoff sim exits 1 when a row misses; the figures stand, and the table shows them
            self.status = "done"
            self.reason = "" if code == 0 else f"signoff exit {code}: {row_misses(self.log)}"


def last_words(log):
    lines = [l.strip() for l in Path(log).read_text(errors="replace").splitlines() if l.strip()]
    keep = [l for l in lines if re.search(r"(?i)error|fail|abort|not measured|exited|time", l)]
    return " / ".join((keep or lines)[-2:])[:300]


def run_printed_rows(log):
    """True when signoff judged rows (it ran the bench through), whatever their verdict."""
    return bool(re.search(r"(?m)^row \S+, ", Path(log).read_text(errors="replace")))


def row_misses(log):
    rows = [l for l in Path(log).read_text(errors="replace").splitlines()
            if l.startswith("row ") and not re.search(r", met\b", l)]
    return "; ".join(r[:160] for r in rows[:3]) or "see the log"


def schedule(runs, jobs):
    """Runs every Run, longest first, at most `jobs` slots busy."""
    pending = sorted(runs, key=lambda r: -BENCHES[r.bench]["minutes"])
    active = []
    while pending or active:
        busy = sum(BENCHES[r.bench]["slots"] for r in active)
        for r in list(pending):
            s = BENCHES[r.bench]["slots"]
            if busy + s <= jobs or not active:
                pending.remove(r)
                r.start()
                active.append(r)
                busy += s
                print(f"margins: started {r.bench} at {r.corner} -> {r.out.relative_to(ROOT)}", flush=True)
        time.sleep(5)
        for r in list(active):
            if r.poll():
                active.remove(r)
                print(f"margins: {r.bench} at {r.corner}: {r.status} in {r.wall / 60:.1f} min "
                      f"({r.cpu / 60:.1f} CPU min) {r.reason}", flush=True)


def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "unknown"


def shown(path, note=True):
    """PATH as the committed table shows it: relative to the project's root, or, outside it (another clone's
    run), from its last build folder on (NOTE: saying so), and never as a machine path."""
    p = Path(path)
    if not p.is_absolute():
        return str(path)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        parts = p.parts
        if "build" in parts:
            tail = str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]))
            return tail + (" (another clone's)" if note else "")
        return p.name


def head_label():
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if dirty and dirty != "unknown" else "")


def fmt(v):
    if v != v:
        return "nan"
    a = abs(v)
    return f"{v:.4g}" if a >= 1e-3 or v == 0 else f"{v:.3e}"


def values(figs, name):
    return None if figs is None else figs.get(name)


def cell(vals):
    return " / ".join(fmt(v) for v in vals)


def change(nom, dbl):
    if len(nom) != len(dbl):
        return f"{len(nom)} against {len(dbl)} values"
    out = []
    for a, b in zip(nom, dbl):
        d = b - a
        rel = f" ({100 * d / abs(a):+.1f} %)" if a not in (0.0,) and a == a and b == b else ""
        out.append(f"{d:+.4g}{rel}")
    return " / ".join(out)


class Side:
    """The figures of one side (nominal or doubled wire) for a bench at a corner: values or a reason."""

    def __init__(self, figs=None, reason="", folder="", status="done"):
        self.figs, self.reason, self.folder, self.status = figs, reason, folder, status


def side_of_run(r):
    folder = str(r.out.relative_to(ROOT))
    if r.status != "done":
        return Side(None, r.reason, folder, "failed")
    return Side(r.figures, r.reason, folder)


def side_of_report(report_dir, bench, corner):
    folder = report_dir / "spec" / bench / corner
    rel = shown(folder)
    if not folder.exists():
        return Side(None, f"no run of {bench} at {corner} beside the report", rel, "failed")
    figs = read_figures(folder)
    if figs is None:
        return Side(None, "no post.log or command.log beside the report", rel, "failed")
    ok, wt = wire_check(folder, NOMINAL_WIRE)
    if not ok:
        return Side(None, f"the report's run is not nominal: {wt}", rel, "failed")
    return Side(figs, "", rel)


def entry(side, name, required):
    """(text, values or None) of one figure on one side."""
    if side.status != "done":
        return f"failed: {side.reason}", None
    v = values(side.figs, name)
    if v is None:
        return ("failed: not printed" if required else "not printed"), None
    return cell(v), v


def write_doc(path, args, rows, runs, nominal_text, missing):
    now = dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cmdline = "python3 benches/margins.py " + " ".join(
        shlex.quote(shown(a, note=False) if os.path.isabs(a) else a) for a in sys.argv[1:])
    L = []
    L.append("# Margins: every wire load doubled")
    L.append("")
    L.append(f"Generated by benches/margins.py (`make margins`); do not edit. Command: `{cmdline.strip()}`, "
             f"{now}, commit {head_label()}.")
    L.append("")
    L.append("No analog block of the IP is drawn on this kit, so the layout's step is stood in by the wire "
             f"loads: every bench below ran again with `--at wire={args.wire:g}` (each local net's wire load "
             f"doubled from {NOMINAL_WIRE:g} F, times cscale at the corner), beside the nominal figures. "
             f"Nominal: {nominal_text}. Each figure says whether it comes from the model or the schematic "
             "(transistor leaf cells, nothing extracted); the run folders are named in the table of runs. "
             "A failed run's rows say \"failed\" with the reason; \"not printed\" is a figure its bench does "
             "not print (yet).")
    L.append("")
    for corner in args.corners:
        L.append(f"## {corner}")
        L.append("")
        L.append("| figure | from | nominal | wire doubled | change | doubled-wire run |")
        L.append("|---|---|---|---|---|---|")
        for (bench, name, label, source, required), nom, dbl in rows[corner]:
            if bench in missing:
                L.append(f"| {label} | {source}, {bench} | not run: {missing[bench]} | not run | | |")
                continue
            tn, vn = entry(nom, name, required)
            td, vd = entry(dbl, name, required)
            ch = change(vn, vd) if vn is not None and vd is not None else ""
            L.append(f"| {label} | {source}, {bench}.{name} | {tn} | {td} | {ch} | {dbl.folder} |")
        L.append("")
    L.append("## Runs")
    L.append("")
    L.append("| bench | corner | wire | status | wall (min) | CPU (min) | wire check | folder |")
    L.append("|---|---|---|---|---|---|---|---|")
    for r in runs:
        st = r.status if not r.reason else f"{r.status}: {r.reason}"
        L.append(f"| {r.bench} | {r.corner} | {r.wire if r.wire is not None else NOMINAL_WIRE:g} | {st} | "
                 f"{r.wall / 60:.1f} | {r.cpu / 60:.1f} | {r.wire_text} | {r.out.relative_to(ROOT)} |")
    for b, why in missing.items():
        L.append(f"| {b} | all | | not run: {why} | | | | |")
    L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=6, help="ngspice runs at once (the loop bench counts two)")
    ap.add_argument("--nominal", default="build/signoff/adpll/report.json",
                    help="a signoff report.json, 'run', or a folder of nominal runs made by 'run'")
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--wire", type=float, default=2 * NOMINAL_WIRE)
    ap.add_argument("--out", default="build/margins", help="folder of the runs")
    ap.add_argument("--doc", default="docs/margins.md")
    ap.add_argument("--reuse", action="store_true",
                    help="take runs that this script finished before in --out as they are; run only the others")
    args = ap.parse_args()
    args.benches = [b for b in args.benches.split(",") if b]
    args.corners = [c for c in args.corners.split(",") if c]
    unknown = [b for b in args.benches if b not in BENCHES]
    if unknown:
        sys.exit(f"margins: unknown bench {unknown}; known: {list(BENCHES)}")
    t_start = time.time()
    conf = configured_benches()
    absent = {b: m for b in args.benches if (m := bench_missing(b, conf))}
    missing = {b: m[0] for b, m in absent.items()}
    missing_failed = [b for b, m in absent.items() if m[1]]
    benches = [b for b in args.benches if b not in missing]
    out = ROOT / args.out

    runs, nominal_runs = [], {}
    if args.nominal == "run":
        for b in benches:
            for c in args.corners:
                r = Run(b, c, out / "nominal" / f"{b}_{c}", None, conf)
                nominal_runs[(b, c)] = r
                runs.append(r)
        nominal_text = f"runs of this script without --at ({args.out}/nominal/BENCH_CORNER), commit {head_label()}"
    dbl_runs = {}
    for b in benches:
        for c in args.corners:
            r = Run(b, c, out / f"{b}_{c}", args.wire, conf)
            dbl_runs[(b, c)] = r
            runs.append(r)

    nominal_sides = {}
    if args.nominal != "run":
        p = ROOT / args.nominal
        if p.is_dir():
            for b in benches:
                for c in args.corners:
                    run_out = p / f"{b}_{c}"
                    folder = run_out / "spec" / b / c
                    figs = read_figures(folder)
                    ok, wt = wire_check(folder, NOMINAL_WIRE)
                    rel = shown(run_out)
                    if figs is None:
                        nominal_sides[(b, c)] = Side(None, "no post.log or command.log", rel, "failed")
                    elif not ok:
                        nominal_sides[(b, c)] = Side(None, wt, rel, "failed")
                    else:
                        nominal_sides[(b, c)] = Side(figs, "", rel)
            nominal_text = f"earlier nominal runs in {shown(p)}"
        elif p.is_file():
            stamp = dt.datetime.fromtimestamp(p.stat().st_mtime, dt.timezone.utc)
            commit = git("log", "-1", f"--before={stamp.isoformat()}", "--format=%h")
            nominal_text = (f"the signoff report {shown(p)} of {stamp:%Y-%m-%d %H:%M UTC} (the "
                            f"last commit before it: {commit}; signoff does not store the commit), figures from "
                            "the run logs beside it")
            for b in benches:
                for c in args.corners:
                    nominal_sides[(b, c)] = side_of_report(p.parent, b, c)
        else:
            nominal_text = f"none: {args.nominal} does not exist"
            for b in benches:
                for c in args.corners:
                    nominal_sides[(b, c)] = Side(None, f"no nominal: {args.nominal} does not exist", "", "failed")

    todo = [r for r in runs if not (args.reuse and r.reuse())]
    if args.reuse:
        print(f"margins: reusing {len(runs) - len(todo)} finished runs, running {len(todo)}")
    schedule(todo, args.jobs)

    rows = {}
    for c in args.corners:
        rows[c] = []
        for f in FIGURES:
            b = f[0]
            if b not in args.benches:
                continue
            if b in missing:
                rows[c].append((f, None, None))
                continue
            nom = side_of_run(nominal_runs[(b, c)]) if args.nominal == "run" else nominal_sides[(b, c)]
            rows[c].append((f, nom, side_of_run(dbl_runs[(b, c)])))
    doc = ROOT / args.doc
    write_doc(doc, args, rows, runs, nominal_text, missing)
    failed = [r for r in runs if r.status != "done"]
    nom_failed = [k for k, s in nominal_sides.items() if s.status != "done"]
    print(f"margins: wrote {args.doc}; {len(runs)} runs, {len(failed)} failed; nominal sides failed: "
          f"{len(nom_failed)}; wall {(time.time() - t_start) / 60:.1f} min")
    if missing:
        print(f"margins: not run: {missing}")
    if failed or nom_failed or missing_failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
