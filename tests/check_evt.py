#!/usr/bin/env python3
"""Runs tests/cases/evt_blocks_check.sp (the event-driven oscillator, divider and retime of the settling run,
model/evt_blocks.sp) and holds its figures to the model's equation. A missing figure, an ngspice error or
a figure out of bounds fails. Last line: "N passed, M failed"."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/evt_blocks_check.sp"

# figure: (bound on its absolute value, or a pair (figure, relative tolerance) it must match)
CHECKS = {
    "per_err_ppm": 100.0,                     # DIVR period against evt_n / f: 0.01 %
    "first_err_ps": 0.1,                      # the first DIVR edge against the DCO's phase and evt_tq
    "pstep_err1_ps": 0.5, "pstep_err2_ps": 0.5, "pstep_err5_ps": 0.5, "pstep_err10_ps": 0.5,
    "fi_before_ghz": ("fi_expect_before_ghz", 1e-6), "fi_after_ghz": ("fi_expect_after_ghz", 1e-6),
    "fi_step_mhz": ("fi_step_expect_mhz", 1e-3), "fb_step_mhz": ("fb_step_expect_mhz", 1e-3),
}


def main():
    proc = subprocess.run(["ngspice", "-b", str(DECK)], cwd=DECK.parent, capture_output=True, text=True,
                          timeout=120)
    log = proc.stdout + proc.stderr
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    passed = failed = 0
    if proc.returncode != 0 or re.search(r"^\s*Error|aborted|Timestep too small", log, re.M):
        print(f"FAIL ngspice run of {DECK.name} (exit {proc.returncode})")
        failed += 1
    for name, bound in CHECKS.items():
        value = figures.get(name)
        if value is None:
            print(f"FAIL {name}: not printed")
            failed += 1
            continue
        if isinstance(bound, tuple):
            ref = figures.get(bound[0])
            ok = ref is not None and abs(value - ref) <= bound[1] * abs(ref)
            text = f"{name} = {value:.9g} against {bound[0]} = {ref}"
        else:
            ok = abs(value) <= bound
            text = f"{name} = {value:.4g} (bound {bound:g})"
        print(("ok   " if ok else "FAIL ") + text)
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
