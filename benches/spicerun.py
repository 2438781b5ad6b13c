"""Running ngspice for the project's script benches: corner headers, run folders, raw files, edges.

Under `signoff`, a command bench gets $SIGNOFF_HEADER (models, temperature, the corner's parameters) and
$SIGNOFF_NETLIST (the leaf cells), and ngspice finds its start-up file through $SPICE_USERINIT_DIR. Run by
hand (make targets), the same three are made here from the locked limits and the netlisted cells.
"""
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models"

# An abort of ngspice on ASAP7 can end with exit code 0: these lines in its log void a run.
_ABORT = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to open input file|failed to load|^Too (few|many) parameters", re.M)


class SimError(RuntimeError):
    """A simulation that aborted or gave no usable output."""


class Corner:
    """The corner a script bench runs at: from signoff's environment, or from the locked limits."""

    def __init__(self, name=None, folder=None):
        self.running = set()     # ngspice processes under way (runs side by side), for stop_all
        env = os.environ
        if name is None and env.get("SIGNOFF_HEADER"):
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.userinit = env.get("SPICE_USERINIT_DIR")
            return
        name = name or "tt"
        limits = tomllib.loads((ROOT / "signoff/adpll.limits.toml").read_text())
        corner = next(c for c in limits["corner"] if c["name"] == name)
        self.name, self.vdd, self.temp = name, float(corner["vdd"]), float(corner["temp"])
        self.folder = Path(folder or ROOT / "build/runs" / name).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        model = KIT_MODELS / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
        lines = [f"* {name}", f".include {model}", ".option seed=1 method=trap", f".temp {self.temp}",
                 f".param vdd={self.vdd}"]
        lines += [f".param {k}={v}" for k, v in corner.get("params", {}).items()]
        self.header = self.folder / "header.spice"
        self.header.write_text("\n".join(lines) + "\n")
        cells = sorted((ROOT / "build/xschem").glob("*.spice"))
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join(c.read_text() for c in cells))
        init = self.folder / "spiceinit"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {KIT_MODELS}/osdi/bsimcmg.osdi\n")
        self.userinit = str(init)

    def stop_all(self):
        """Stop every ngspice run still under way: one of the runs side by side has failed."""
        for proc in list(self.running):
            proc.kill()

    def run(self, deck_text, name, timeout_s=6 * 3600):
        """Write DECK as NAME.sp in the corner's folder, run it, and return (log text, wall seconds).
        The time-out only stops a hung run: signoff's minutes for the bench is the bound that counts
        (the closed-loop run at tt takes over an hour)."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(deck_text)
        env = dict(os.environ)
        if self.userinit:
            env["SPICE_USERINIT_DIR"] = self.userinit
        start = time.time()
        with open(log, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out,
                                    stderr=subprocess.STDOUT, env=env)
            self.running.add(proc)
            try:
                proc.wait(timeout=timeout_s)
            except subprocess.TimeoutExpired:
                proc.kill()
                proc.wait()
                raise SimError(f"ngspice run {name} at {self.name} hung for {timeout_s} s: stopped")
            finally:
                self.running.discard(proc)
        wall = time.time() - start
        text = log.read_text(errors="replace")
        bad = [m.group(0) for m in _ABORT.finditer(text)]
        if proc.returncode != 0 or bad:
            raise SimError(f"ngspice run {name} at {self.name} failed (exit {proc.returncode}): "
                           f"{'; '.join(bad[:3]) or 'see ' + str(log)}")
        return text, wall


def read_raw(path):
    """Read an ngspice binary raw file of one real transient: returns {name: array}, time included."""
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    if not body:
        raise SimError(f"{path}: no binary section")
    lines = head.decode(errors="replace").split("\n")
    nvars = npoints = None
    names = []
    for i, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in lines[i + 1:i + 1 + nvars]:
                names.append(entry.split()[1].lower())
    if not nvars or npoints is None or len(names) != nvars:
        raise SimError(f"{path}: unreadable header")
    values = np.frombuffer(body[:8 * nvars * npoints], dtype=np.float64)
    values = values.reshape(-1, nvars)
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which V crosses LEVEL (rising, falling, or either with rising=None), interpolated."""
    s = v - level
    up = (s[:-1] < 0) & (s[1:] >= 0)
    down = (s[:-1] > 0) & (s[1:] <= 0)
    idx = np.nonzero(up if rising else down if rising is False else up | down)[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, v, at):
    """V at the times AT (linear interpolation)."""
    return np.interp(at, t, v)


def count_transistors(files, tops):
    """Transistors of a deck: the N instances of each subcircuit in FILES (cell netlists and the levels
    above), counted through every level, times the uses of the top instances TOPS ({subcircuit: uses}).
    Continuation lines are joined to their line first; an instance's subcircuit is its last word that is
    not a parameter."""
    text = re.sub(r"\n\+", " ", "".join(Path(f).read_text() + "\n" for f in files))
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

    return sum(n * count(b) for b, n in tops.items())

