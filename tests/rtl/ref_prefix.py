#!/usr/bin/env python3
"""Copies the reference logic (the sources as landed before the timing restructure) with every module
renamed by a prefix, so that the equivalence bench can compile it beside the shipped logic.

    python3 tests/rtl/ref_prefix.py SRC_DIR OUT_DIR [--prefix ref_]

Renames each module declared in SRC_DIR/*.sv at its declaration and where it is instantiated
("NAME u_x (" or "NAME #("); ports, signals and comments that share a name (cal, seq) are left alone.
Writes OUT_DIR/<prefix><file>.sv and prints the file list in compile order (adpll_logic last).
"""
import argparse
import re
import sys
from pathlib import Path


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter, epilog=__doc__)
    ap.add_argument("src")
    ap.add_argument("out")
    ap.add_argument("--prefix", default="ref_")
    a = ap.parse_args()
    src, out = Path(a.src), Path(a.out)
    files = sorted(src.glob("*.sv"))
    if not files:
        sys.exit(f"ref_prefix: no .sv file in {src}")
    texts = {f: f.read_text() for f in files}
    names = set()
    for t in texts.values():
        names.update(re.findall(r"^\s*module\s+(\w+)", t, flags=re.M))
    alt = "|".join(sorted(names, key=len, reverse=True))
    decl = re.compile(rf"^(\s*module\s+)({alt})\b", flags=re.M)
    inst = re.compile(rf"^(\s*)({alt})(\s+(?:#\s*\(|u_\w+\s*\())", flags=re.M)
    out.mkdir(parents=True, exist_ok=True)
    order = []
    for f, t in texts.items():
        t = decl.sub(lambda m: m.group(1) + a.prefix + m.group(2), t)
        t = inst.sub(lambda m: m.group(1) + a.prefix + m.group(2) + m.group(3), t)
        dest = out / (a.prefix + f.name)
        dest.write_text(t)
        order.append(dest)
    order.sort(key=lambda p: p.name.endswith("adpll_logic.sv"))
    print(" ".join(str(p) for p in order))


if __name__ == "__main__":
    main()
