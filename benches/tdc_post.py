"""Post script of bench "tdc": the ramp's codes into thresholds, bins, step, range, DNL and hysteresis.

Reads, in $SIGNOFF_DIR, run.sp (the ramp's length), codes.txt (each cycle's REF-to-DIVR time, its
number and the 32 Q outputs, sampled at the end of the cycle) and run.log (the tap crossings of one
REF edge, tx<k>, REF's and DIVR's edges and the flops' clock, from phase 1).
Flop k's threshold is the REF-to-DIVR time at which Q<k> turns to 1. The up ramp brackets it between
two of its steps, the down ramp (offset by half a step) between two of its own; where both brackets
overlap, the threshold lies in their overlap (half a step wide) and its middle is taken.
Code c (c = 1..31: c flops at 1) spans th[c] - th[c-1]; the step is the mean of those 31 bins.
"""
import math, os, re, sys
from pathlib import Path

run = Path(os.environ.get("SIGNOFF_DIR", "."))
# the ramp's length per direction: the points of its three segments (the deck's .param na nf nc)
deck = (run / "run.sp").read_text()
par = dict(re.findall(r"\b(na|nf|nc)=(\d+)", deck))
nup = sum(int(par[k]) for k in ("na", "nf", "nc"))
rows = [list(map(float, l.split())) for l in (run / "codes.txt").read_text().splitlines() if l.strip()]
up, dn = {}, {}
for r in rows:
    d, k, v = r[1] * 1e-12, int(round(r[3])), r[5::2]
    if k < 0 or k >= 2 * nup:
        continue
    bits = [1 if x > 0.33 else 0 for x in v]
    (up if k < nup else dn)[k] = (d, bits)

def thermo_faults(samples):
    """cycles whose Q is not a clean thermometer (ones from Q0 up, then zeros)"""
    bad = 0
    for d, b in samples.values():
        c = sum(b)
        if b != [1] * c + [0] * (32 - c):
            bad += 1
    return bad

def brackets(samples):
    """for each flop the (low, high) delay pair where it turns from 0 to 1, in ramp order by delay"""
    pts = sorted(samples.values())
    out = []
    for j in range(32):
        lo = hi = None
        for (d0, b0), (d1, b1) in zip(pts, pts[1:]):
            if b0[j] == 0 and b1[j] == 1:
                lo, hi = d0, d1
                break
        out.append((lo, hi))
    return out

bu, bd = brackets(up), brackets(dn)
missing = sum(1 for b in bu + bd if b[0] is None)
th, thu, thd = [], [], []
disagree = 0
for (ul, uh), (dl, dh) in zip(bu, bd):
    if ul is None or dl is None:
        th.append(float("nan")); thu.append(float("nan")); thd.append(float("nan")); continue
    thu.append(0.5 * (ul + uh)); thd.append(0.5 * (dl + dh))
    lo, hi = max(ul, dl), min(uh, dh)
    if lo <= hi + 1e-15:
        th.append(0.5 * (lo + hi))
    else:
        disagree += 1
        th.append(0.5 * (thu[-1] + thd[-1]))

def figures(t):
    bins = [t[c] - t[c - 1] for c in range(1, 32)]
    rng = t[31] - t[0]
    step = rng / 31
    dnl = [b / step - 1 for b in bins]
    return bins, rng, step, dnl

ps = 1e12
print(f"ramp_cycles = {len(up) + len(dn)}")
print(f"thermometer_faults = {thermo_faults(up) + thermo_faults(dn)}")
print(f"unresolved_flops = {missing}")
if missing:
    sys.exit(0)
bins, rng, step, dnl = figures(th)
print(f"step_ps = {step * ps:.3f}")
print(f"range_ps = {rng * ps:.2f}")
for c in (15, 16, 17):
    print(f"bin{c}_ps = {bins[c - 1] * ps:.2f}")
# the ramp resolves bins finely only where it steps finely (about thresholds 13 to 18); the DNL of those
# bins is printed, and over the whole line from the tap crossings below
fine = [max(bu[j][1] - bu[j][0], bd[j][1] - bd[j][0]) < 0.4 * step for j in range(32)]
print(f"fine_window_ok = {int(all(fine[14:18]))}")   # thresholds 14 to 17: bins 15, 16, 17
fine_bins = [c for c in range(1, 32) if fine[c - 1] and fine[c]]
print(f"fine_bins = {len(fine_bins)}")
dnl_window = max(abs(dnl[c - 1]) for c in fine_bins) if fine_bins else float("nan")
print(f"dnl_ramp_window_lsb = {dnl_window:.3f}")
print(f"inl_max_lsb = {max(abs((th[c] - th[0]) / step - c) for c in range(32)):.3f}")
bu_, _, su, _ = figures(thu)
bd_, _, sd, _ = figures(thd)
for c in (15, 16, 17):
    print(f"bin{c}_up_ps = {bu_[c - 1] * ps:.2f}")
    print(f"bin{c}_down_ps = {bd_[c - 1] * ps:.2f}")
hyst = [a - b for a, b in zip(thu, thd)]
print(f"hysteresis_ps = {sum(hyst) / 32 * ps:.3f}")
print(f"hysteresis_flop_max_ps = {max(abs(h) for h in hyst) * ps:.2f}")
print(f"ramp_disagree_flops = {disagree}")
print(f"first_threshold_ps = {th[0] * ps:.2f}")
print(f"code16_center_ps = {0.5 * (th[15] + th[16]) * ps:.2f}")

# the same bins from the tap crossings of one REF edge (flops attached, clocked after the edge), the
# DNL over the whole line; dnl_max_lsb is the worse of these and the ramp's fine window
log = (run / "run.log").read_text()
tx = {m.group(1): float(m.group(2)) for m in re.finditer(r"^\s*tx(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
if all(str(k) in tx for k in range(32)):
    c = [tx[str(k)] for k in range(32)]
    lb, lr, ls, ld = figures(c)
    print(f"line_step_ps = {ls * ps:.3f}")
    print(f"line_dnl_max_lsb = {max(abs(x) for x in ld):.3f}")
    print(f"dnl_max_lsb = {max(dnl_window, max(abs(x) for x in ld)):.3f}")
    for k in (15, 16, 17):
        print(f"line_bin{k}_ps = {lb[k - 1] * ps:.2f}")
    if "ref" in tx:
        # each flop's threshold less its tap's crossing: the flops' own spread (where finely resolved)
        off = [th[k] - (c[k] - tx["ref"]) for k in range(32) if fine[k]]
        print(f"flop_aperture_ps = {sum(off) / len(off) * ps:.2f}")
        print(f"flop_aperture_spread_ps = {(max(off) - min(off)) * ps:.2f}")
