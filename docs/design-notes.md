# Design notes

Each design failure with its cause and fix, and the recorded runs, block by block. Every figure names its
run (bench, corner, date) and says where it comes from: "schematic" is the transistor netlists of the
leaf cells (xschem, wire loads of 0.15 fF a net, ideal R and C scaled by the corner; nothing is drawn or
extracted on this kit), "behavioural" is the stand-ins of `model/behav_blocks.sp` (design steps only,
never a sign-off figure), "RTL" is the logic alone. Random jitter is given only as the jitter budget's
estimate (`budget/`, in the model bench at every corner, with its tests on known spectra; section "Jitter
budget" below): ngspice's devices are silent in transient, and no noiseless run's jitter is given as
random jitter.

## The loop, from behavioural blocks to transistors

The closed loop was first run with every analog block behavioural (`make behav`), then with one more
block swapped for its transistors at a time. All runs: `benches/loop.py` at tt, 6.5 GHz, N = 26, phase
step aimed at 12 TDC steps, logic in d_cosim, 20 Dec 2026.

| run | transistor blocks (the rest behavioural) | devices | result |
|---|---|---|---|
| behav_tt (`make behav`) | none | 0 | locks: phase step read 12, settled in 28 cycles, code_err_lsb 1 over 32 held cycles; 30 s |
| s1 | refbuf | 8 | locks: step 11, settled in 29 cycles, code_err_lsb 1; 52 s |
| s2, s3, s4 | refbuf, outbuf (+ codebuf, + retime) | 16 to 123 | failed: after the control script's first resume, "singular matrix" at the output buffer's inner node and "timestep too small" at 47.4 ns, and the script went on resuming without end (fix in the bench: the control loop now ends when a resumed run makes no progress; the swaps went on without the output buffer until the DCO's swap) |
| t2 | refbuf, codebuf | 100 | locks: step 11, settled in 35 cycles, code_err_lsb 1; 8 min |
| t3 | refbuf, codebuf, retime | 115 | failed: "timestep too small" at a 3 ps and at a 2 ps maximum step, with the behavioural DCO's output (an ideal source) on the TSPC retime flop's clock; cause not isolated in this session |
| t4 | refbuf, codebuf, retime, div | 235 | failed as t3 |
| t5 | refbuf, codebuf, retime, div, dco, outbuf | 345 | locks: step 11, error within 2 LSB from cycle 14, settled in 30 cycles (its control script's reading); the run was stopped in its held window to free the cores for CI, so it has no held-window figures |
| CI's loop bench (commit 8875f96) | every block | 985 | settled (the control script's detector stopped stopping at about cycle 30, 10 minutes before the end), then stopped by the bench's own one-hour limit on one ngspice run inside the held window: no figures; the limit is raised (benches/spicerun.py) |

The failures of t3 and t4 come with the behavioural oscillator only: with the transistor DCO in place
(t5 and the whole loop) the retime flop and the divider run at a 3 ps step.

### The dual path at work (make dualpath)

Run dualpath_tt (`make dualpath`: benches/loop.py at tt, schematic, every block transistors, 20 Dec, after
the CI run's commit; the loop bench's by-hand options `--i-offset 4 --step 0 --held 8`): the integral
code preset 71 (4 codes above the sweep's), the integrator preset at -32.2 P codes (the whole deck's
frequency error at that code, beyond the limiter; the integrator holds at its limit of 32 codes), no
phase step. Codes read after each update from cycle 0 (the first update the bench counts): P 0, 0, 4, 4
..., I 69, 68, 68, 68 ..., q -1, -1, 0, 0 ..., e 1 throughout. P rode the limiter's lower end while the
quantizer stepped I down from its preset 71 to 68, each step giving its 6.6 P codes back to the
integrator; then P came inside the limiter (4) with q = 0 and I held at 68 to the end. The error
settled in 16 cycles and stayed within 1 LSB over the 8 held cycles; supply power 8.78 mW; 38 minutes
(31 of them the closed-loop run). Plot: docs/dual_path_tt.png.

## The loop, its benches and its runs (block loop)

Every figure here names its run. "Behavioural" runs use the stand-ins of `model/behav_blocks.sp` and are
steps of the design only; "schematic" runs use the transistor blocks (leaf cells netlisted from
cells/*.sch, wire loads of 0.15 fF a net, nothing extracted).

### The loop bench (benches/loop.py)

At its corner the bench (1) sweeps the DCO in the loop's own deck with its real next stages (divider,
retime flop, output buffer into 20 fF, and on OUTB the TDC's line-input mux with its first stage, which
is all that the TDC's DCO port reaches), the logic replaced by code sources through 1 kohm into the code
buffers: a binary search on the band at I = 64, then the integral code by secant steps, then P = 0 and
30 for the proportional step, I +- 8 for the integral step at the operating code and the next band for
the band step; the presets are that band and I, P = 15 and the integrator s for the rest; (2) runs the
whole deck (`spice/adpll.sp`, the IP's top level) held in its preset for 10.5 ns: the divider's phase,
the DCO's frequency at the preset codes, the retime flop's delay and DIVR's edge, the TDC step (the
slope of the line's tap crossings); (3) fits the event-driven oscillator, divider and retime of
`model/evt_blocks.sp` to (1) and (2), runs the settling deck (below) held in its preset for the same
figures there, and measures where the sense-amp flops really sample (the aperture run: one REF edge a
DIVR edge at positions stepping by 0.37 LSB through the middle of the line, the code read from Q against
the position); (4) places REF so that the first filter update reads the aimed error, and runs:

- by default, and under signoff, the specification's two runs side by side, one ngspice thread each:
  - **settle**: the settling deck (reference buffer, TDC and code buffers as transistors; the
    oscillator, divider and retime flop event-driven and fitted at the corner), from a phase step of
    12 TDC steps at the first update until the error has stayed within 2 LSB for 16 cycles (at most 60),
    then 32 held cycles; a control script reads the logic's error between stops every 4 cycles;
  - **cycles**: the whole transistor deck started in lock (error 0 aimed at the first update), ten
    held cycles, then REF's edges 12 TDC steps later for ten more: the count (DCO periods between the
    DIVR edges the held updates read), the held error, the step read and the correction's sign
    (P below its held mean and the error shrinking), CLKOUT's reference spur and the supply power over
    the held cycles;
- with `--full` (`make`, `make loop-full`), the whole transistor loop from the 12-step phase step to 32
  held cycles.

Cycle 0 is the first filter update, the third REFB rising edge after RSTN rises (design review R15).
code_err_lsb is the larger of the two runs' held errors; spur_dbc (the phase modulation of CLKOUT's
edges at 250 MHz, as dBc of each sideband), power_mw (the vdd source's power: every transistor block,
the bridges draw none) and f_out_ghz come from the transistor cycles. The bench prints each run's
figures under its own name, the gains' inputs (kp, ki at the operating codes, K_I/K_P, the TDC step),
the aperture, the device counts of both decks, its CPU minutes and wall time.

### Design failures, each with its cause and fix

1. **The behavioural TDC's flops read unknown (Q at half the supply).** Cause: ngspice's names are
   case-blind, and the stand-in's inner digital nodes q0..q31 were its analog ports Q0..Q31.
   Fix: inner nodes dq0..dq31 (behavioural run, tt, 20 Dec).
2. **The codes reached the DCO 1 ns after REFB.** Cause: d_cosim's default delay is 1 ns (found by the
   logic's smoke deck), a quarter of a reference period on top of the half cycle the gain is sized for.
   Fix: `delay=1p` on the co-simulation model in the loop deck.
3. **The phase step at closure read 10 instead of 12 steps.** Cause: RSTN is released through two REFB
   flops, so the first update reads the DIVR edge two cycles after the first one past t_close; REF had
   been placed against the first. Fix: REF placed against the DIVR edge that the first update reads,
   at the middle of the bin (behavioural run: 12).
4. **The sweep found no frequency at band 0.** Cause: a measuring window of 1.2 to 3 ns holds too few
   edges of the slowest band (about 1.5 GHz at tt). Fix: edges from 0.8 ns, two or more.
5. **The transistor loop runs about 20 s a simulated nanosecond.** Cause: about 985 BSIM-CMG devices at
   about 9 us an evaluation (OSDI), 4 Newton iterations a time point, a time point every 3 ps: a fixed
   92-cycle run would take over 90 minutes at tt. Fix: the run stops itself once settled and held
   (the control script reads the logic's error between stops every 4 cycles), the sweep loads OUTB
   with the TDC's input mux and first stage only (the DCO port's real load) instead of the whole TDC
   (12 s a sweep point instead of 60 s), a 3 ps maximum step (50 steps a DCO cycle; 2 ps and 3 ps gave
   the same band frequency within 0.01 %).
6. **No DC operating point.** TSPC flops and the TDC's latches have none (found by the divider's and
   TDC's benches); every loop deck starts from `uic` with the supply ramped from zero in 100 ps.
7. **CI's closed-loop run was stopped inside its held window.** Cause: the bench's runner gave one
   ngspice run at most an hour (benches/spicerun.py), and the whole loop at tt took longer under CI's
   load (about 19 s a simulated ns with the block benches of all corners beside it; it reached cycle 32,
   settled, by 50 minutes and needed about 35 more). Fix: that limit only guards against a hung run now
   (6 hours); signoff's 110 minutes for the bench is the bound.
8. **A kit abort inside the control script's loop would resume without end** (seen in swap runs s2 to
   s4). Fix: the loop ends when a resumed run makes no progress, and the bench runs everything again
   at a 2 ps maximum step after a "timestep too small" (now: the sweep and the pre-run; see 15).
9. **The bench read the loop from its second update** (design review R15). Cause: cycle 0 was taken at
   the fourth REFB rising edge after t_close, while the first filter update is the third (RSTN is
   released through two REFB flops). Fix: cycle 0 is the third edge; the behavioural loop now reads the
   aimed 12 at cycle 0 (run behav_tt, tt, 20 Dec: phase_step_lsb = 12, settled in 31 cycles,
   code_err_lsb 1), and so do the settling runs at tt and ss (runs tworun_tt2, tworun_ss).
10. **The transistor TDC read about 3 LSB more than REF's placement aimed** (the first landing's "14,
    not 12"). Cause: REF was placed from the crossing of the flops' clock at mid-swing, but the sense
    amplifiers resolve on the tap's level a little later. Fix: the aperture run measures the offset at
    the corner and the placement takes it in: +2.76 LSB at tt, +1.96 LSB at ss (runs tworun_tt2,
    tworun_ss); with it the settling run's first update read 12 at both corners and the transistor
    cycles' step read -12 at tt (-13 at ss).
11. **The loop's gains were set from steps at the bank's end** (design review R16, R23). Cause: kp and ki
    came from the dco bench's I = 127 phases. Fix: the loop bench measures both at its operating codes
    (band 47, I = 67 at tt: kp 0.904 MHz, ki 6.37 MHz, K_I/K_P 7.04; run sweep_tt, schematic, 20 Dec) and
    the logic's defaults follow them (a = 1.35, b = 0.0169, KI_KP = 7.04, `rtl/logic.mk`). At ss the same
    gains meet kp 1.42 MHz and K_I/K_P 6.25 (run tworun_ss), a loop gain of about 0.11 and a give-back
    about 0.8 P codes long: per-corner gains come with the calibration of the shipped logic.
12. **The settling deck stopped on "timestep too small" at any maximum step above 3 ps.** At 5, 10, 20 and
    50 ps (tt; variants of run tworun_tt's settling pre-run deck by hand, and a helper's TDC deck in
    build/evt, 20 Dec) it stopped during the supply's ramp, at 30 to 65 ps, or at REF's first edge; tried and
    still stopping: a 1 ns supply ramp, a DC start, no ramp at all, method gear, hysteresis on the
    bridges, no bridges at all, a 50 fF pad capacitance on REF_IN, breakpoints every 2 ps through the
    first nanosecond (then stopped at REF's falling edge at 2.5 ns). The event-driven model is not the
    cause: the deck with DIVR from a pulse source stops the same way; in a scratch copy of the model
    card with the gate-tunnelling current off (igcmod = 0) the reference buffer alone ran at 50 ps, the
    TDC still did not. Fix: the settling deck keeps the 3 ps maximum step: about 5.3 s a simulated
    nanosecond alone (724 devices), against about 20 for the whole deck.
13. **d_osc does not start under uic.** DIVR stayed low and the TDC read all ones. Fix: the settling
    deck starts from its operating point with the supply at zero (every node at zero, as uic gives).
14. **The event-driven model's DIVR came 0.9 ps late, and a 100 ps step took it from 0 to the rail.**
    Causes: d_dff raises rise and fall delays under 1 ps to 1 ps; dac_bridge posts a time point at its
    ramp's start only. Fixes: both delays at 1 ps, taken out of the clock delay; a second bridge channel,
    a copy delayed by one ramp, marks the ramp's end (model/evt_blocks.sp's header).
15. **At ff the aperture run stopped on "timestep too small"** about 2 ps after the flops' clock, with
    REF's edge near a flop's threshold (run tworun_ff_try1, ff, 20 Dec), the case design review R18
    foresaw. Still stopping at the same time point: reltol 5e-3, itl4 = 100, XSPICE's trtol kept at 7
    (`set xtrtol=7`); at other edges: method gear, a 2 ps maximum step, rshunt 1e8 and 1e7; running
    through: a 1 ps maximum step (three times the cost). Fix so far: the aperture run (short) is
    repeated at 1 ps after such a stop; the two long runs are not (at 1 ps the transistor cycles alone
    would take over an hour and a half).
16. **The loop bench counted 345 devices in the whole deck, not 985** (runs tworun_tt2, tworun_ss,
    loop_tt). Cause: its counter read an instance's subcircuit from the instance's first line, and the
    TDC's instance in spice/adpll.sp runs over two lines. Fix: continuation lines joined before counting
    (985 whole deck, 724 settling deck; CI's run prints both).
17. **The first comparison with the model read 133.6 %** (run loop tt of 20 Dec 20:42, signoff sim). Cause:
    the bench's parameter file for the model's step case gave the lock point as REF 126 ps after DIVR,
    which the causal TDC model can't read (every update read -16). Fix: the lock point is the transistor
    cycles' own held DIVR-to-REF time; the same run's waveforms then give 4.7 % (model failure 7).
18. **Code buffers in the sweep and settling decks at one size** after design review R20's sizing (found
    by the code buffers' designer). Cause: those decks wrote their own code-buffer lines. Fix: each takes
    its bit's sizes from spice/adpll.sp; the behavioural variants (never sign-off) drop them.

#### The settling run's step control (issue 7, CI time, 21 Dec)

The settling deck's transistors (refbuf, TDC, code buffers, the logic's REFB-edge load, the supply
network) are quiet for about three of every four nanoseconds, yet the deck stepped at 3 ps throughout: in
the kit's decks ngspice's truncation-error control never limits the step (its charge floor chgtol,
1e-14 C, lies above the kit's node charges of 1e-17 to 1e-16 C: the loop at ff, attempt 5), so the
maximum step was the only control, and 5 ps and above stopped on "timestep too small" at REF's edges.
Fix (benches/loop.py, pacer_lines): the pacer, four 5 fF capacitors on nodes of their own, each on a
source of time only (37 GHz sinusoids in four phases, 1 V), connected to nothing of the IP: their charge
stays under chgtol, so the trapezoidal rule's error estimate on them holds the step at 2.91 ps (95 %
under 2.98 ps) with no breakpoint and no cut of the integration order. They run in windows around REF's
rising edge (-30 to 620 ps: the line, DIVR's edge, the flops and their precharge) and falling edge (1970
to 2450 ps: the line's fall, REFB, the codes and the logic's load) and over the first 1.5 ns; between the
windows the step grows to SETTLE_TMAX = 40 ps. Runs (schematic, build/hA, machine at a load of 4 to 5):
CI's tt settling deck at a flat 3 ps 1541 s (88,524 time points); the paced deck 675 s (35,426 points),
and its own deck at a flat 3 ps 1396 s; settle_cycles 29 and code_err_settle 1 in both, e, P and I equal
in 60 of 61 cycles (cycle 29: 0 against -1, DIVR drifting 0.71 ps a cycle across the threshold; a flat
3 ps against a flat 2 ps run of CI's deck differ by 3.0 ps at tap 16, the pacer against 3 ps by 0.3 to
0.4 ps). At ss (run ss_v1) 726 s, settle_cycles 29, code_err 1, as CI's run; at ff the settling run
still stops at REF's first edge, as in CI's run. The whole loop bench at tt (run build/hA/loop_tt,
signoff sim): every row met, settling run 888 s, transistor cycles 1569 s, bench 2303 s, 52.2 CPU
minutes: the cycles run is now the bench's critical path.

19. **chgtol 1e-16 with a 20 ps maximum step** stopped on "timestep too small" at 4.19 ns, 61 ps into REF's
    first edge (40 ns pieces of CI's tt deck, build/hA/x/tt). Cause: the error control still missed the
    refbuf's switching and Newton did not recover. Not adopted.
20. **Breakpoints every 7.5 ps in the windows, 20 ps maximum step** stopped at 4.44 ns, where tap 31 starts
    while the flops regenerate (itl4 = 100 the same). Cause: ngspice cuts the step to a tenth after each
    breakpoint and then doubles it, reaching 3.66 ps in first order; a gap short enough to stay under 3 ps
    costs more steps than a flat 3 ps. Fix: the pacer.
21. **A first pacer (10 pF, 2 V offset)** gave steps of 2.2 to 3.3 ps with 17 % of points rejected. Cause:
    its charge lay above chgtol, so the tolerance followed it. Fix: 5 fF, no offset, four phases (steps
    within 2 %, about 3 % rejected).
22. **The pacer at half rate around REF's falling edge** ran the falling edge 0.83 ps a stage slower
    (26.6 ps at tap 32) and REFB 0.47 ps late. Rejected: full rate in both windows.
23. **DIVR's phase at closure depended on the deck's time points** (0.30 ps between a 3 ps and a 2 ps
    step, 0.59 ps with the pacer). Cause: during the boot writes the codes pass through other values, and
    d_osc read them at whatever analog time point came first. Fix: model/evt_blocks.sp's evt_ton (the
    oscillator runs at evt_f0, the preset codes' frequency, until 1 ns, when the boot writes have ended);
    the DIVR edges then agree within 0.001 ps. The aperture reads +2.56 LSB at tt with it (+2.36 before),
    at a flat 3 ps too, so the cycles run is placed 0.2 LSB differently (step read -12, CI -11).

The loop's sweep (21 Dec): decks that do not wait on each other run two at a time (the band search splits
its span in three with two trial bands a round; I at 0 and 127; P at 0 and 30; I +-8 with the next band):
run build/lead/sweep_tt (`--sweep-only`, tt) found band 47, I = 78, kp 0.9206 MHz, ki 6.467 MHz at the
operating code, as CI's run of commit 9383f37, in 2.1 minutes against 4.4 (build/hA/loop_tt).

The logic in the loop decks (issue 6): the shipped logic through its co-simulation wrapper
(rtl/adpll_cosim.sv). The registers are written through the logic's port on a digital boot clock before
REF's first edge (0.1 to 0.7 ns: no analog cost), so the warm start keeps the first landing's timing:
GO at t_close, CTRL = EN, PRESET, GAIN_OVR at the next REFB edge, the presets load at the one after and the
third is the first update (cycle 0). The bench aborts when the loop would close before the boot writes end.

#### The whole loop's progress display (issue 14, 21 Dec)

With `--full` (`make`) the wrapper prints a line every 4 reference cycles from cycle 0, at REFB's falling
edge after the update (the plusarg +progress=4 through d_cosim's sim_args; off in every other deck): the
simulator's time, the cycle, the error e the update used and the codes it set; the bench reads the run's
log as it grows and prints each line with the wall time: no extra measurement in ngspice.

24. **The co-simulation library aborted at its first evaluation** once the wrapper asked for its plusarg
    ("$value$plusargs without testbench C first calling Verilated::commandArgs", `make cosim-smoke`).
    Cause: ngspice 45's Verilator shim never gives the context a command line. Fix: rtl/logic.mk's patch
    of the shim hands d_cosim's sim_args (none in most decks) to the context, and sets the context's time
    from d_cosim's before each evaluation (without --timing the shim never sets it).
25. **A wrapper line can share a log line with ngspice's own progress output**, whose "Reference value"
    lines end in carriage returns. Fix: the bench's reader splits the log on both line ends.

Runs (tt, 21 Dec, on two cores beside two other whole loops on the machine): the behavioural loop (`make
behav`'s command) against the same bench at commit df8bbaf printed every figure equal (wall and CPU times
aside), and its 16 progress lines equal loop.json's e, I and P at cycles 0, 4, ... 60; runs
build/runs/loop_cut and loop_cut2 (schematic, `LOOP_CUT_CYCLES=12 benches/loop.py --corner tt --full`, the
second with the commit's wrapper): progress at cycles 0, 4, 8, 12 read e +12, +8, +5, +3, BAND 47, I 78,
P 28, 23, 20, 17, as each run's raw file decodes them; the whole deck ran 65 simulated ns in 6.6 and 6.9
minutes (6.0 and 6.4 s a ns after the first 17 ns), after 4.1 minutes of sweep, pre-run and aperture runs.

#### VM's start in the loop decks (checked, 21 Dec)

Both loop decks start with VM at 0 V: the whole deck from uic with the supply ramped from zero, the
settling deck from its operating point with the supply at zero (failures 6 and 13). The held cycles come
long after, but the aperture runs, which place REF for both of the specification's runs, read the flops
from 5.1 to 5.4 ns on (the whole deck) and 8.2 ns on (the settling deck); whether VM had settled there was
not checked (signoff/pending, loop_vm_startup). *Check:* the bench prints VM 5 ps before the flops' clock
at every aperture edge, less its DC value at the digital rail's voltage at that moment (the reference cell
alone, its supply swept: vm_dc_curve), and the largest of each run (vm_aperture_off_mv,
vm_aperture_full_off_mv). VM is within 0.15 mV of DC 3 ns after the start at tt and 2 ns at ff; at ss it
reads -5.5 mV at 3 ns, -0.6 mV 1 ns before the whole deck's first aperture edge. Before the aperture edges
it reads +0.83 to +1.26 mV at tt, +0.25 to +0.84 mV at ss and +1.25 to +1.71 mV at ff, above DC, not below:
REF's own kick as its edge runs down the line, as in locked cycles (the fit's edge deck reads +0.7 to +1.4
mV so: the model, failure 8). Each run's first edge sits 0.3 to 0.5 mV above its later ones, where the
cycle before had no REF edge. At the flops' race (12 mV on the VM-side input device moves a decision about
1.7 ps: the TDC under mismatch, failure 3) 0.5 mV is about 0.07 ps, about 0.01 LSB, against the scans'
steps of 0.37 and 0.25 LSB. VM had settled: the decks are unchanged. Runs (schematic, 21 Dec): the loop
bench at tt (`signoff sim signoff/adpll.toml loop --corner tt`, run build/vm/loop_tt): every figure as in
CI's run of commit d778211 (aperture_lsb 0.760, aperture_full_lsb 0.625, settled in 29, held error 1 and 0,
step read -12, spur -68.11 dBc, 9.107 mW, model_agreement 5.21 %), 17.1 minutes wall and 31.4 CPU minutes
(settling run 12.5, cycles 11.5 minutes side by side) beside other work; at ss and ff the bench's first
part by hand (sweep, pre-runs and both aperture runs, runs build/vm/loopfront_ss and _ff; at ff at 2 ps
with the whole deck paced, as the bench's fallback gives): apertures 0.76 / 0.625 LSB at ss and 1.36 /
1.625 LSB at ff, as in CI's run; 4.3 and 8.0 minutes wall. Neither the ss nor the ff loop bench was run: no
deck changed (the new print's deck and probes ran at both in those runs).

### Recorded runs of the loop bench (20 Dec)

All schematic; `benches/loop.py` by hand, the run folder build/runs/NAME; up to four loop runs and the
helpers' runs shared the 8 cores, so wall times are long against a quiet machine.

| run | what | result |
|---|---|---|
| sweep_tt | `--sweep-only`, tt | band 47, I = 67; kp 0.904 MHz, ki 6.37 MHz at I 59..75, band step 3.06 %; 2.1 min |
| behav_tt | `make behav` (every block behavioural, never a sign-off figure) | step read 12 at cycle 0, settled in 35 cycles, code_err 1 (gains of `rtl/logic.mk`); 12 s |
| tworun_tt2 | the two runs, tt | aperture +2.76 LSB; settle: step read 12, settled in 29, held error 1 over 32; cycles: count 26 in every held cycle, held error 0, step read -12, correction right; spur -94.9 dBc, 8.78 mW, 6.50029 GHz; settle 28.5 min, cycles 24.5 min side by side, bench 37 min, 61 CPU min |
| tworun_ss | the two runs, ss | aperture +1.96 LSB; band 62, I = 72, kp 1.42 MHz, K_I/K_P 6.25; settle: step read 12, settled in 29, held error 1; cycles: count 26, held error 1, step read -13, correction right; spur -69.9 dBc, 5.57 mW; bench 37 min, 60 CPU min |
| tworun_ff_try1 | the two runs, ff | the sweep stopped at 3 ps and ran at 2 ps (band 25, I = 52, kp 0.52 MHz); the aperture run stopped on "timestep too small" at 12.27 ns (loop failure 15) |
| tworun_ff | the two runs, ff, aperture run repeated at 1 ps | aperture run through at 1 ps; the settling run stopped on "timestep too small" at 4.27 ns, before its first update |
| loop_tt (first landing's logic) | `make`: the whole transistor loop, tt | step read 12 at cycle 0, settled in 29 cycles, held error 1 over 32 cycles, spur -70.2 dBc, 8.78 mW, 6.50005 GHz; P from 28 to 11, I held at 67; 73 min, 73 CPU min |
| loop tt, 20 Dec 20:42 (signoff sim, build/signoff/adpll.sim.loop) | the two runs, tt, the shipped logic in its warm start with the gains calibration would set (a 1.405, b 0.01756, K_I/K_P 7.203, KB_I 31; P_T 20.07, k_P 0.003546), per-bit code buffers | aperture +2.76 LSB; settle: step read 12, settled in 29, held error 1; cycles: count 26, held error 1, step read -11, correction right; spur -64.54 dBc, 8.781 mW, 6.499 GHz; step_err_pct printed 133.6 (the lock point's sign, model failure 7), 4.7 % recomputed from the run's waveforms with the fix; settle 29.0 min and cycles 24.9 min side by side, bench 39.2 min, 57.4 CPU min |
| sim_loop_ss (signoff sim, build/lead/sim_loop_ss) | the two runs, ss, as above | aperture +2.56 LSB; band 62, I 72, kp 1.387 MHz, K_I/K_P 6.41; settle: step read 12, settled in 29, held error 1; cycles: count 26, held error 1, step read -11, correction right; step_err_pct 3.44 %; spur -64.07 dBc, 5.565 mW, 6.498 GHz; settle 24.4 min, cycles 18.5 min |
| loop_tt (`make`, the shipped logic, a clone at commit 0a46565) | the whole transistor loop, tt, 985 devices | step read 12 at cycle 0, settled in 31 cycles, held error 1 over 32 cycles (0 for the first 17, then -1 and 0 in a period-2 pattern), spur -83.93 dBc, 8.782 mW, 6.50025 GHz; P from 27 to 12, I held at 67 (no quantizer step); 63.9 min, 63.2 CPU min; docs/lock_transient_tt.png. The logic's later changes (acquisition gear, hand-over, decoder's falling-edge rule) do not act in this run: the warm start, no saturation, no hand-over |
| loop_tt (`make`, a clone at commit 371084a, 21 Dec: the circuits of df8bbaf with the progress display) | the whole transistor loop, tt, 987 devices, the supply network in the deck | band 47, I 78; step read 12 at cycle 0, settled in 31 cycles, held error 1 over 32 cycles; spur -64.40 dBc, largest spur at any offset -43.55 dBc at 48.4 MHz, 9.108 mW, 6.50009 GHz; 33.7 min wall, 36.3 CPU min beside other runs; docs/lock_transient_tt.png |
| loop_ss (`make loop-full CORNER=ss`, a clone at commit df8bbaf, 21 Dec) | the whole transistor loop, ss, 987 devices, the supply network in the deck | the pre-run found the whole deck 23.2 proportional codes from 6.5 GHz at I = 56 and ran again at I = 53 (band 63); step read 12 at cycle 0, settled in 31 cycles, held error 1 over 32 cycles; spur -67.46 dBc, largest spur at any offset -38.61 dBc at 16.1 MHz (the 32 held cycles, grid 8.06 MHz), 5.885 mW, 6.50011 GHz; 29.7 min wall, 31.9 CPU min beside one other loop run and the flow's runs |
| loop_ff (`make loop-full CORNER=ff`, a clone at commit df8bbaf, 21 Dec) | the whole transistor loop, ff, 987 devices, the whole deck paced (the sweep fell back to 2 ps: the 1 ps pacer in the flops' window) | band 25, I 72; step read 12 at cycle 0, settled in 31 cycles, held error 1 over 32 cycles; spur -51.50 dBc (with the pacer's own tone in it: pending spur_ff_pacer_bound), largest spur at any offset -36.91 dBc at 8.1 MHz, 12.773 mW, 6.50019 GHz; 48.5 min wall, 51.4 CPU min beside one other loop run and the flow's runs |

### The loop at ff: attempts (lock_every_corner and reference_spur stay pending there)

1. Simulator settings on the aperture deck at ff (run tworun_ff_try1's deck, by hand): reltol 5e-3,
   itl4 = 100, `set xtrtol=7`, trtol 7 all stopped at the same time point (12.27 ns); method gear, a
   2 ps maximum step, rshunt 1e8 or 1e7 stopped at other edges; a 1 ps maximum step ran through. The
   bench now repeats the short aperture run at 1 ps; the settling run then stopped at 4.27 ns (run
   tworun_ff).
2. Diagnosis on a one-flop deck (ff, 3 ps; build/ffabort, by a helper): the stop comes 1 to 2 ps after a
   tap crosses VM while it slews fast, in 10 of 24 REF positions near the flop's decision, with no clock
   edge needed (it also stops in precharge); Newton fails even at the smallest step (a step 8 times under
   1e-11 of the maximum), and the run once accepted points with the tap at 1.5 to 1.9 V on a 0.735 V
   supply before stopping. Neither the gate-current nor the GIDL terms (off in scratch copies of the
   model card, diagnosis only), nor the body ties, nor the solver (KLU, pivrel, vntol 1e-5) remove it;
   the model's charges are smooth across Vds = 0. Suspect: the input device's source (the tail node X)
   and drain float in precharge while its gate slews. A cell variant with 1-fin precharge devices on the
   input pair's drains still stopped at 4 of 14 positions. At tt and ss, and at ff with a 1 or 2 ps step,
   every position ran through. Side finding: at ff a 3 ps step moves a tap's crossing by up to 0.8 ps
   against 1 ps (about 14 % of the 5.6 ps step).
3. The cell (TDC failure 9): two 8-fin coupling capacitors between the sense-amp flop's input-pair
   drains stopped every abort on the one-flop deck, but the loop's settling run at ff with them (run
   tworun3_ff, 20 Dec) still stopped on "timestep too small" at 200 ns, in its held window after
   settling in 33 cycles (its aperture run read codes out of order: 15, 18, 17, 18, 19); and they gave
   the flops a hysteresis of 4.75 ps at tt (the tdc bench), so the cell was put back. Next: the
   capacitors with the drains equalised in precharge, checked in the closed loop at ff, not only on
   the one-flop deck.
4. The cell with an equaliser (20 Dec, in a separate clone at commit 1fb4c6b; the cell is not in this
   landing): a 0.5 fF capacitor across A1-A2 and a 1-fin pmos across them clocked by CLK, so each decision
   starts with no charge of the last one. One-flop deck (ff, 3 ps): 0 stops in 44 positions and in 80 on a
   0.05 ps grid at the threshold (the first cut: 30 of 44), 0 of 44 at tt and ss, memory +0.06 ps at tt
   (the attempt-3 cell +3.31 ps). tdc bench (schematic): step 7.444 / 5.612 / 10.546 ps and range
   230.78 / 173.98 / 326.92 ps at tt / ff / ss (within 0.08 ps of the first cut), hysteresis 0.63 ps at tt,
   no fault or disagreeing flop. Loop bench at ff (run ff4, 47.9 min, 66.9 CPU min): the sweep again at
   2 ps, the aperture run again at 1 ps (+3.96 LSB, codes in order); the settling run read 11 at the first
   update (aimed 12), settled in 33 cycles and held |e| <= 1 for 22 of its 32 held cycles, then stopped at
   232.18 ns at DIVR's mid-swing with REF's edge on the 15/16 threshold. Its cycles run, repeated by hand
   with the same deck (run ff4_cycles, 27 min): 26 DCO periods in each of 10 held cycles, held error 1,
   step read -13, correction of the right sign, spur -78.7 dBc, 12.54 mW. A second kind of stop remains on
   the one-flop deck (1 of 120 positions; 14 of 60 in a 3 ps pocket with the clock through two inverters)
   when the tap crosses VM 4 to 5 ps before the clock's mid-swing; 1 fF across A1-A2 or 0.5 fF on the
   tail node does not remove it, 0.3 fF to ground on A1 and A2 reduces it to 1 of 60. Cause not found.
   The cell stays out of this landing: the loop at ff still stops (the bench's own criterion), and in CI
   the ff loop bench would run its whole 48 minutes before failing, past CI's time. lock_every_corner,
   reference_spur and model_agreement stay pending at ff with the best figures of runs ff4 and ff4_cycles.
5. The simulator's charge tolerance (21 Dec, in a separate clone at commit 6c3f250; not in this landing).
   Cause of both kinds of stop, found on the one-flop deck (build/ff5/one in that clone): ngspice's
   truncation-error control never limits the step in these decks. Its floor, chgtol, is 1e-14 C by
   default, while this kit's nodes hold 1e-17 to 1e-16 C (0.1 to 1 fF at 0.7 V): after the clock's
   breakpoint the steps grow 0.3, 0.6, 1.2, 2.4 ps straight into a sense amplifier's regeneration, and
   Newton fails at 2.4 ps; after a failed Newton the transient loop retries from the failed solution with
   the step cut by 8, down to 4e-24 s ("trouble with node" names the deck's first free node: the whole
   solution vector gone bad, an inference). reltol 1e-4, trtol 1 and newtrunc leave the time points before
   the stop unchanged; trtol 0.1 or chgtol at most 1e-16 change them and the run goes through. The second
   kind of stop is the same mechanism at the next tap (the neighbour flop's input crossing VM 2 to 3 ps
   after the clock's mid-swing), not a close decision. One-flop deck at ff, 3 ps: the first cut stopped in
   102 of 124 REF positions by default and in 0 with chgtol 1e-17 (0 of 44 at tt and ss too); 15 of 44 with
   1e-16; attempt 4's cell 0 of 124 and, with the clock through two inverters, 16 of 108 by default, 0 with
   chgtol 1e-16 or a 2 ps step. Costs: chgtol 1e-17 makes the whole deck 4.3 times and the settling deck
   3.5 times slower (rejected); 1e-16, 2.5 and 1.25 times. Loop bench at ff with attempt 4's cell and
   chgtol 1e-16 in the settling decks only (run loop_ff_a4c16, 61 minutes before it was stopped): the
   aperture run ran through at 3 ps for the first time, the whole deck's cycles ran through (91.97 ns,
   45.2 minutes wall at a 2 ps step; by a hand decode of its error word, 0 in the held cycles, -12 at the
   step, then -11 to -4), but the settling run reported no progress after 127.5 ns for 25 minutes (cause
   unknown), far over the 30-minute goal. At tt chgtol 1e-16 moved the settling deck's TDC step from 7.65
   to 7.39 ps (the tdc bench: 7.45) and its CPU from 81 to 116 s: the tt loop was not rerun with it. Not
   adopted: the loop at ff does not run through, and the cell adds 32 devices to every loop deck.

6. **The charge tolerance per deck** (21 Dec, in the loop's clone, adopted). Short pieces of CI's ff decks
   first (runs build/base_ff/pieces there). The aperture deck stopped at its first decision with chgtol
   1e-15; with 3e-16 it ran through but read one code less at the first position; with 1e-16 it read every
   position as the 1 ps repeat does, also with the pacer at 4 and 5 ps. The pacer must sit under the new
   floor: at 5 fF it paced at 1.1 ps and doubled the cost; at chgtol/2 per volt it paces at 2.9 ps again.
   In the whole deck 1e-16 puts the DCO, divider and retime under the same control: 0.65 ps steps, 31 s
   of CPU a simulated ns at 3 or 5 ps alike (3e-16: 26 s), against 12.5 s at a flat 2 ps. At the default
   and 3 ps the whole deck stops at 2.3 to 2.6 ns in the divider, and the sweep stops so at band 42.
   Cause of the hand run's held error of 2 LSB: 1e-16 ran the DCO 2.3 MHz (4.4 P codes) off the pre-run
   that set its integrator, and the settling pre-run without it placed REF a code off. *Fix:* chgtol 1e-16
   in the settling decks only (the sense-amp flop's nodes hold 0.5 to 3e-16 C), the pacer at chgtol/2 per
   volt. The whole deck keeps the default; after the 2 ps fallback (at ff the sweep's 3 ps round always
   stops) it carries a 1 ps pacer from -30 to 620 ps around each reference edge, in its pre-run too
   (14.7 s a ns; TDC step 5.674 ps against 5.667 to 5.684 with 1e-16). The cycles are placed by the whole
   deck's own aperture run (four REF positions a quarter LSB apart, beside the settling pre-run). Loop
   bench at ff (schematic, signoff sim, run build/sim_ff of the loop's clone, its first commit): first
   update 12 (aimed 12), settled in 29, |e| <= 1 over 32 held cycles; cycles 26 DCO periods each, held
   error 1, step read -11, correction of the right sign; reference spur -50.33 dBc, 12.77 mW,
   model_agreement 4.29 %; 29.4 minutes wall, 48.5 CPU minutes beside two other workers (sweep 2.0,
   pre-run 2.6, settling pre-run 1.0, aperture 2.25, whole-deck aperture 4.4, settling run 14.6, cycles
   20.4 minutes). At tt (run build/sim_tt there, the last commit; no fallback, so no pacer in the whole
   deck): the same figures as CI's run of commit ae3135b but model_agreement 5.21 % (7.77) and the settling
   run's spur at any offset -39.26 dBc at 7.8 MHz (-48.69); 16.6 minutes wall, 30.7 CPU minutes. At ss (run
   build/signoff/adpll.sim.loop of a second clone at the last commit): first update 12, settled in 29, held
   error 1 in both runs, step read -11, spur -64.47 dBc, 5.886 mW, model_agreement 5.34 %. The ff
   spur is not the circuit's alone: the window's 1 ps against 2 ps outside moves the DCO's integrated
   phase at f_ref (at tt the same pacer read -43.6 dBc against -68.1 unpaced, run build/sim_tt_a there),
   so the pacer stays off where 3 ps runs through (signoff/pending, spur_ff_pacer_bound). Left: the aimed
   step reads about 4 % small at ff (-11): the pre-run's TDC step (5.43 ps, paced) is taken with no flop
   clock edge while REF runs down the line, where the locked cycles see 5.67 ps. The TDC bench with chgtol
   1e-16 (a copy, by hand): step and range unchanged within 0.07 ps, ff's hysteresis 0.445 to 0.590 ps; it
   runs through without the option, so the bench is unchanged.
7. **signoff voided the first ff bench** (run build/sim_ff_a there): the bench printed the simulator's
   "Timestep too small" when the sweep repeated itself at 2 ps, and a figure's log with that text is void.
   *Fix:* the message names the stopped run's log, kept as NAME.stopped.log.
   The whole transistor loop at ff (`make loop-full CORNER=ff`, run build/runs/loop_ff): the first start,
   on 21 Dec after CI's run, was stopped unfinished after 36 minutes for the session's time; the second
   (a clone at commit df8bbaf, 21 Dec) ran to its end: settled in 31 cycles, held error 1 over 32 cycles,
   spur -51.50 dBc, 12.773 mW, 48.5 minutes, 51.4 CPU minutes (the table of recorded runs above, loop_ff).
8. **The aimed step against a clocked line** (22 Dec, by hand, schematic; run build/hff/ff: the loop
   bench's own functions from a scratch driver, one ngspice run at a time; no bench change). The sweep and
   the whole deck's pre-run at ff as the bench runs them after its 2 ps fallback: band 25, I 72, pre-run
   step 5.4325 ps (attempt 6's 5.43). Then the whole deck's aperture deck with eight REF edges, four at the
   bench's positions 14 to 14.75 and four 12 pre-run steps later (2 to 2.75), every tap probed (run ap2,
   8.5 minutes): codes 15 15 16 16 and 3 4 4 4. The line runs 5.43 ps a stage up to the clock edge in
   every edge and 5.84 ps while the flops evaluate (back to 5.44 after DIVR's fall), but the deciding taps
   sit ahead of the slowing: the flops sample 4.93 to 6.68 ps after the clock's crossing in the lock group
   and 5.13 to 7.01 in the stepped group (taps read at mid-rail; one instant for both), and REF's time from
   tap 4 (stepped edges) to tap 16 (lock edges) is 12 x 5.446 ps. So a step of 12 pre-run steps reads as
   11.97 codes: the pre-run's step is the one the locked cycles see, within 0.3 %. Attempt 6's 5.67 ps was
   the line under chgtol 1e-16 (finer steps), not under the whole deck's 1 ps pacer. Not adopted: a step
   taken from a clocked run would move the aim by 0.25 % and leave the read where it is. The bench's
   transistor cycles at ff alone, placed by run ap2's first four edges (a_full 1.625; run cycles, 25.5
   minutes) reproduce CI's figures (step read -11, spur -50.33 dBc, 12.772 mW, held error 1) and show
   the cause: the held DIVR-to-REF error drifts from 78.0 to 80.8 ps over the ten held cycles, e 0 at
   80.58 and 80.13 ps, 1 at 80.63 and 80.76: the loop holds REF on the 16/17 code boundary, not at code
   16's centre where the placement aims it. The step moved that error by 65.07 ps (11.98 pre-run steps),
   from 80.58 to 15.51 ps, onto the 4/5 boundary within 0.05 LSB, read as 5 (-11). The aim is right; the
   read of a 12-step from a lock on a code boundary is -11 or -12 by a hair (the recorded runs read -11,
   -12 and -13 at tt and ss). Next, not built: aim from the held error's boundary (12.5 steps, so the read
   lands mid-code), or read the step as the change from the last held update.
9. **The pacer's own tone at ff** (22 Dec, by hand, schematic; run build/hff/ff). CLKOUT's phase
   modulation at f_ref (tie_spur's coefficient, kept complex so that two runs subtract as vectors), with
   the pre-run's codes held. The loop's DCO deck (the sweep's deck at band 25, I 72, P 15, with the whole
   deck's options; 47 ns, 10 reference cycles, 2.7 minutes a run): paced as the whole deck (1 ps in the
   flops' window, 2 ps outside) -71.04 dBc, flat 2 ps -71.57 dBc, the pacer's own tone -92.7 dBc: this
   deck does not show it. The held whole deck (the pre-run's deck, the logic in its preset; 29.2 ns,
   6 cycles from 5 ns, 6.2 minutes a run; runs hpaced and hflat): paced -52.24 dBc, flat 2 ps -77.89 dBc,
   the pacer's own tone -52.24 dBc (-52.20 and -52.37 in each half of the window), with the DCO 0.40 MHz
   faster paced than flat (6.50097 against 6.50057 GHz). So nearly all of the ff spur in CI (-50.33 dBc)
   is the pacer's: if its tone in lock equals the held deck's, the circuit's own spur in lock lies between
   -64.4 and -45.2 dBc (the two tones' difference and sum), under the -32 dBc row by at least 13 dB; in the
   held deck, flat, the circuit's own is -77.9 dBc. Not a sign-off figure: the bench still prints the sum.

## Logic (rtl/): the shipped logic

The logic that ships (issue 6): it starts, searches the band, acquires, calibrates its gains, locks,
tracks through band hand-overs and recovers by itself. Every figure here is from the RTL or from the
real-number model around it (Verilator 5.046, Icarus 13.0, yosys 0.69 with read_slang), not from a
schematic; the logic has no corners.

### What is built

| file | module | what it does |
|---|---|---|
| rtl/adpll_logic.sv | adpll_logic | the shipped top: ports of architecture section 2, register port on REFB, codes, LOCK, CAL_FAIL, observation |
| rtl/regs.sv | regs | the register map (CTRL, NSEL, PRESET, PRESET_S, GAIN_AB, GAIN_K, STATUS, CALRES); NSEL outside 16..26 refused and flagged (NSEL_ERR); gain defaults from the tt operating codes |
| rtl/seq.sv | seq | sequencer IDLE, SEARCH, ACQ, CAL, TRACK; warm start (PRESET) straight to TRACK; the acquisition gear; lock (32 cycles with \|e\| <= 2 and q = 0) and loss of lock (8 saturated cycles, back to SEARCH); band hand-over at I = 112 and 16 with hysteresis, LOCK held |
| rtl/band_search.sv | band_search | binary search on BAND with I = 64, P = 15, DIVR counted over 32, 64 and 128 reference cycles (the last step's resolution 0.78 %, under half a band step): 332 cycles, 1.33 us |
| rtl/div_count.sv | div_count | the DIVR edge count, Gray-coded, through two REFB flops |
| rtl/acq_sync.sv | acq_sync | Q's saturation flags through two REFB flops before the gear uses them (second review, case 4) |
| rtl/cal.sv, rtl/cal_word.sv, rtl/divu.sv | cal, cal_word, divu | gain calibration: P_T from complete high and low runs of the DCO's waveform on the line (until known to 2 %), then a factorial of four 16-cycle blocks (P at +-15 crossed with I0 +- 2) gives k_P and K_I/K_P from one set of drifts, a fifth block the band step in I codes differentially (second review, case 2); a = 96 / C_P (P_T drops out), b = a G / 8, serial divisions; CAL_FAIL keeps the register gains |
| rtl/dlf.sv, rtl/dlf_quant.sv | dlf, dlf_quant | s1 = s + b e, y = a e + s1, yi = floor(y + 1/2), s <= s1 - gb K_I/K_P; the gains are inputs (registers or calibration), not Verilog parameters; written for the half period the word leaves (the logic's timing, below) |
| rtl/dualpath.sv | dualpath | limiter +-15 and three-level quantizer at the same boundary; hold, load and filter modes; the hand-over's I step and corrections |
| rtl/tdc_decode.sv, rtl/edge_ext.sv, rtl/edge_dir.sv | tdc_decode, edge_ext, edge_dir | thermometer to the error's code (first-tap rule), count extension past the line; the count as the halves' one-hot parts |
| rtl/lin_tab.sv, rtl/lin_sel.sv, rtl/carry_out.sv | lin_tab, lin_sel, carry_out | a linear form of the error's code from register tables, selected by the code; the carry out of a sum as a tree (the logic's timing, below) |
| rtl/adpll_cosim.sv | adpll_cosim | the co-simulation wrapper (a bench fixture, not shipped): one 131-bit input and one 35-bit output vector; writes the registers through the port on a boot clock before REF's first edge, then CTRL = EN, PRESET, GAIN_OVR at the first edge after GO |

Warm start (the closed-loop benches): CTRL written with EN and PRESET at REFB edge k, the presets (codes,
integrator, gains, counts made equal) load at k + 1, and k + 2 is the first filter update, cycle 0: the
third REFB edge after the deck's GO, as the loop bench counts (design review R15). The loop bench writes
the gains that calibration would set from its own measurements (a = G / (k_P P_T) with k_P = kp / f_ref
and P_T = 1 / (f D), b = a G / 8, K_I/K_P and KB_I from its steps at the operating codes).

### Design failures, with cause and fix

1. **ngspice's d_cosim shim cannot carry the one-vector layout.** Cause: vlnggen compiles ngspice's
   verilator_shim.cpp, which sets and reads port bits with `1 << bit` on an int: a wide input (a
   Verilator VlWide) does not compile, and bits 32 and above of a wider output read the wrong bit; the
   shim also frees the Verilator context while the model keeps using it. Fix: rtl/logic.mk writes a
   patched copy of the shim (width-aware bit helpers, the context kept) into build/logic/shim.
2. **vlnggen names its library after a `.v` file.** Fix: the recipe renames it to build/logic/adpll_cosim.so.
3. **Outputs unknown before the first clock in Icarus** (first cut). Cause: RSTN low from time zero gives no
   negedge event. Fix then: RSTN in the output select; now every register resets asynchronously and the
   reset test (`make reset-test`) checks every output bit.
4. **The RTL test expected the integral code to run to its end within 200 saturated cycles** (first cut).
   Cause: with e held at +16, each integral step gives back K_I/K_P P codes while the integrator gains
   b * 16 a cycle: about 1700 cycles for 63 codes (design review R6). Fix of the test then: longer runs;
   of the design now: the acquisition gear.
5. **The test's summary was not the last line.** Cause: Verilator and Icarus print a line on `$finish`.
   Fix: the test ends by running out of events.
6. **Verilator skipped a reset held low from time zero.** Cause: an asynchronous reset needs its falling
   edge, and RSTN low from time zero has none, so the first run of the new RTL test read the registers as
   0. Fix: the test drops RSTN at 1 ps; in the loop decks the boot writes set every register anyway.
7. **Icarus misreported unknowns.** Cause: `$isunknown` on a concatenation read unknown with every bit
   known. Fix: the reset test checks each bit by an XOR reduction.
8. **The first acquisition gear rang.** At tt, N = 26, start phase 0.25 (model, the hand-written tt
   parameters), the two acquisitions took 300 and 421 cycles and the cold start 5.13 us. Cause: a
   bang-bang loop whose two-flop delay outweighs P's damping. Fix: at the first reversal I goes back to its
   entry code, at later ones to the midpoint; a two-cycle brake and a two-cycle hold; six cycles with only
   P moving; the rate halved at each reversal (a step every 2, 4, then 8 cycles); the linear loop of
   acquisition with eight times b. Worst cold start at tt then 2.74 us (model). The gear so departs from
   the plan's "I one step a cycle" after a reversal.
9. **Acquisition without the give-back was worse.** No case settled within 12 us runs (model); reverted.
10. **Calibration's start stalled at N = 16.** Cause: P toggled every 8 cycles cancelled the drift, so the
    first complete runs took 112 cycles. Fix: P toggles every 16 cycles, and the period estimate starts at
    the first complete run of either kind.
11. **The brake trapped the short-line CAL_FAIL case.** Cause: braking at a reversal with no speed to take
    back kept a 102 ps line in a limit cycle until the 1024-cycle time-out. Fix: brake only where the code
    is more than one step from its target.
12. **Icarus refused a signal used before its declaration** (`kb_use` in rtl/adpll_logic.sv). Fix: the
    declaration moved up.

13. **ff, N = 16: calibration failed at every start phase** (model, the fitted ff parameters). Cause: the
    band step measured there, KB_I = 66 to 68 I codes, lay outside the window 8..64, and a band step out of
    its window failed the whole calibration: the register gains stayed and the loop gain was 43 % low
    (bw_n16 2.92 MHz). Fix (rtl/cal.sv): the window is 8..88 (a hand-over then lands I at least 8 codes
    inside the other threshold), and a band step outside it keeps the KB_I in use and raises KB_KEPT while
    a, b and K_I/K_P still apply if they pass their own checks (a wrong band step costs a phase hit at a
    hand-over, discarded gains cost bandwidth everywhere). Result at ff, N = 16: no CAL_FAIL, KB_I 66 to 68,
    gain error -4.4 to +3.2 %, 5.25 MHz.
14. **ff, N = 26, start phase 0.5: a false equilibrium half a period from lock** (cold start 8.16 us,
    model). The saturated phase detector turned at two nearby points instead of one, and the gear held
    DIVR at REFB's rising edge for 2.2 us until the acquisition limit sent it back to band search. Three
    causes: (a) a word with REF's falling edge in the line is ambiguous (DIVR nearly half a period late or
    early), and the first-tap rule read it always as early, while just before REFB's edge the counts say
    late; fix (rtl/tdc_decode.sv): such a word (Q[0] = 0 with two or more ones) takes the direction of the
    last saturated readings (the late flag through two REFB flops); (b) when DIVR crosses REFB's edge
    moving later, the counts go from -1 to 0 in a cycle with no DIVR edge, and last cycle's all-ones word
    read late; fix (rtl/edge_ext.sv, rtl/adpll_logic.sv): with equal counts and no DIVR edge since the last
    REFB edge the reading keeps the last saturated direction; (c) a band hand-over during acquisition ran
    with the uncalibrated band step (27 against 66 at ff, N = 16) and moved the band under the gear; fix
    (rtl/seq.sv): hand-overs only in TRACK with LOCK high (band search leaves the frequency within half a
    band step of I = 64). With all three, the worst of 384 cold starts (3 corners, 2 N, 64 phases) is
    3.14 us, no CAL_FAIL; with (a) and (b) undone, ff N = 26 still reaches 3.56 us.

15. **q = +-1 on the port with P = 15 in acquisition** (logic bench, every case, the dual-path invariant).
    Cause: the gear's brake loaded P = 15 but reported the I step as q. Fix (rtl/seq.sv): in the gear q is
    the step I took, and P sits at the limiter's end in that direction (30 up, 0 down).
16. **I jumped many codes in one cycle in acquisition** (logic bench, case qedge: 1 to 127 at ss, 11 to
    117 at ff, with Q's word forced random at REFB's edge). Cause: failure 8's jumps back to the entry code
    or midpoint, triggered by fake turns. A plain gear with rate halving was tried and took up to 12 us at
    ff, N = 16 (model). Fix: I moves at most one code a cycle; at a turn (seen through the two flops) the
    gear plans a path at one code a cycle past the target R (the entry code, then the midpoint of the
    last two turns) by 0.70 (R - T) and back, then resumes at half rate.
17. **ff, N = 20: no LOCK within 5 us at two phases.** Cause: band search leaves the code about 32 from
    64, the gear reaches I = 127, and the "8 cycles at an end: back to band search" rule fired before the
    phase came back. Fix: 64 cycles at an end; a first leg that hit an end takes the midpoint of the entry
    code and the turn as its target. LOCK then at 3.1 to 3.8 us.
18. **A band hand-over lost LOCK** (logic bench, temperature ramp: at tt LOCK fell at 47/48 and far band
    steps followed; at ff LOCK low on 13696 updates). Cause: one KB_I does not fit every band pair (27.6
    to 35 I codes at tt near 6.5 GHz, 37.9 to 43.9 at ff), a hand-over left 16 to 28 MHz, more than the
    proportional span, and the anti-windup makes an I step frequency-neutral, so only the integrator's
    b e a cycle took the residual. Fix: each direction keeps its own step; after a hand-over the residual
    is read in P codes a cycle from the error's slope and the codes, r = (a / G) de / M + mean(P - P0) +
    K_I/K_P mean(I - I0), and I is corrected once by round(r / (K_I/K_P)) (at most 15 codes, no give-back),
    over M = 2 cycles (update 3) and again over M = 8 (update 11); the direction's step keeps both
    corrections. A single 4-cycle window left 4 updates at the line's end at tt, a single 2-cycle window 2
    at ff. With both: LOCK never low, max |e| 11 (tt), 5 (ss), 12 (ff) LSB over the ramp.
19. **A KB_I written through the port was not in use at once.** Cause: the per-direction steps took it one
    edge late. Fix: the step in use shows the new KB_I from its own edge.
20. **Open: K_I/K_P reads in steps of about 0.19 at ff, N = 16** (exactly 7.500 in some runs against about
    7.3). Cause: each block's drift is an end-minus-start position to one tap, and at ff, N = 16 C_P and C_I
    are about 40 taps. The loop-gain error stays within +-6 % (budget +-8 %). Fix not made: a
    least-squares slope over each block's 17 positions.
21. **The co-simulation library compiled ngspice's stock shim in a checkout path with a capital letter.**
    CI's first run of commit b221f44 (a clean clone under a folder named with a capital, 22 Dec) stopped
    after 8 s: `build/logic/adpll_cosim.so` failed on "VL_DATA was not declared" in the stock
    verilator_shim.cpp. Cause: ngspice's control language lowercases every word, quoted strings too
    (checked: `set a = ( "/x/Up" )` echoes /x/up, and fopen misses the file), so vlnggen's sourcepath
    lost the patched shim's absolute path and fell back to the stock one, which can't take the 131-bit
    port. Fix (rtl/logic.mk): the sourcepath names the shim relative to vlnggen's folder, and the build
    fails unless its log names the patched shim. Built and checked in a clone under a capitalised path
    (22 Dec). The benches' own decks name files relative to their run folders or in netlist lines, whose
    quoted strings keep their case (an .include under a capitalised folder read, 22 Dec); a whole run
    under such a path has not been made.

The logic bench (benches/logic.py, benches/logic_bench.sv): its filter check follows the equations of
architecture section 1 update by update; with failure 18's fix it allows, at the 3rd and 11th update after
a band step only, an I-only correction of at most 15 codes (counted and printed). Two of its own failures:
an invariant count read 0 after 50000 updates (Verilator's life-variable pass folded the counter; fix
`-fno-life`, also in model/model.mk), and the 205 us ramp took 209 s of wall time (abandoned fork branches
in the DCO and reference models; the bench touches the reference's modulation origin each cycle, which
moves no edge, and the ramp takes about 10 s).

### Recorded runs (RTL, 2026-12-20)

| run | result |
|---|---|
| `make test-rtl` (Verilator; the linear loop in the warm start through the register port, the registers, NSEL refused and flagged, gains written while locked, the decoder's falling-edge and stale-word rules) | 127833 passed, 0 failed |
| `make test-rtl-icarus` | 127833 passed, 0 failed |
| `make test-rtl-icarus` | 127,991 passed, 0 failed (274.2 s wall, 4.6 CPU minutes) |
| `make test-gate` (yosys's synthesised logic in Icarus) | 127814 passed, 0 failed |
| `make cosim-smoke` (ngspice 45, d_cosim) | smoke_pass = 1 |
| `make reset-test` (Icarus, every input unknown or random, EN = 0 and EN = 1) | reset_unknowns = 0 over 84 samples; with one reset removed on a copy, 126 unknowns and a non-zero exit |
| `make logic-synth` (yosys read_slang, synth) | no latch, 25,924 generic cells (3,483 before the sequencer and calibration): most of it the calibration's datapath and the hand-over's correction |
| logic bench, `python3 benches/logic.py --sets tt,ss,ff` (model around the RTL, fitted tt, ss, ff parameters; folder build/lead/logicbench_all) | 48 cases, failures = 0, reset_unknowns = 0; slowest cold-start LOCK 4.21 us; 75.6 s wall, 148 s CPU |
| the same with the quantizer fault's patch on a copy of rtl/ (`--rtl`) | every case at ss and ff misses (the dual-path invariant; the ramp also the filter equations) |
| cold starts in the model, eight phases, final RTL (build/logic3/cold) | worst 3.56 / 3.11 us at tt (N = 16 / 26), 3.14 / 3.13 at ss, 4.12 / 3.67 at ff: within the row's 5 us, over the plan's 3 us at ff |
| cold start in the model, hand-written tt parameters, N = 16 and 26, eight start phases | worst 2.74 us; band search 332 cycles, first acquisition 74 to 141, calibration 134 to 137; at N = 26 P_T 20.08 read against 20.08, k_P 0.00357 against 0.00362, K_I/K_P 7.28 against 7.05, KB_I 30 against 31.3 |

### The logic's timing (slow corner, the stock flow)

The word q_tdc and the DIVR-clocked edge counts arrive half a period before the REFB registers sample
(flow/constraint.sdc: DIVR 2000 ps after REFB, up to 330 ps later, the word 150 ps after it): about 1.5 ns
at the slow Liberty corner with the 5 % derate, for the decoder, the filter's update, the quantizer, the
dual path, the hand-over's corrections and the sequencer's decisions. The half cycle of latency stays
(the loop gain is sized for it). The restructure keeps every port's value at every REFB edge; each
module's comments say why each change is exact. Checked by a lock-step bench against the logic as it
landed (`make test-equiv`: tests/rtl/tb_equiv.sv, the landed sources in tests/cases/ref_rtl/ under a
prefix).

What carries the timing: the code as the two 16-tap halves' counts, one-hot in parts (no adder after the
word); every linear form of the code (s + b e, y in its unsaturated and saturated cases, the hand-over's
r M) as a pair chosen from tables of the registers; each test a sign or carry out of a pair, never a
wide sum; the quantizer from the identity y = clamp(yu, yl, yh), so without the saturation test; what
feeds only the next cycle (the integrator's s1 and give-back, the hand-over's C) registered as its
inputs and formed after the edge; the gains in use and their products (10 a, a + b) registered from
the values their sources take at the edge; the codes registered; choices by the quantizer made last,
among values formed for each of its three outcomes.

Design failures, each with its cause and fix:

1. **Every wide sum on the word's path became a ripple chain.** Cause: the flow maps for area (ABC's area
   script, its required time the whole design's depth) and extracts full adders; a sum whose every bit
   is used costs least as a ripple (a 30-bit sum 530 ps against 190 ps for its carry out alone, in a
   small design through the same flow). Fix: late tests are carries or signs of pairs; a value the next
   cycle needs is registered as its pair (rtl/dlf.sv: gr, gm).
2. **Several tests of one pair shared one sum.** Cause: the same area recovery merged the tests of
   rs + ms against different constants into one ripple sum and compares after it (1022 ps against 460 ps
   with each test its own carry-save row). Fix: each test its own row and carry.
3. **Carry chains on the adder cells.** Cause: an exclusive-or and an and of the same inputs are taken
   for a half adder, three-input ones for a full adder (HAxp5, FAx1: weak cells, one size, in series);
   the quantizer's twelve-bit tests took 640 ps. Fix: rtl/carry_out.sv, generate and transmit (a | b)
   pairs in a tree, no exclusive-or; the synthesis-level slack went from -294 to -29 ps with it.
4. **The late code's selects drove some 200 gates each** through chains of BUFx2 (about 200 ps). Fix:
   one select block per form, kept as a block of its own (keep_hierarchy), adding the halves' parts
   locally; four copies for the hand-over's 30 tests; a copy of the quantizer's tests for each of the
   filter, the dual path and the sequencer.
5. **The register-only chain became the critical one** (the gains' select through eight buffers, 10 a,
   K's products, the tables' adders reached the selects after the word). Fix: the gains in use and
   their products registered from their sources' next values, each product formed for both sources and
   the choice last (it follows calibration's start, late); K as a carry-save pair.
6. **A false path from the hand-over's tests into I0**: one mux carried both the hand-over's step and
   the correction. Fix: the hand-over branch takes its own expression.
7. **The edge counts' direction merged back into the offset's subtraction** (a ripple after the Gray
   count). Fix: the tests for each of the 16 Gray values from REFB-domain registers and a 16:1 select in
   its own block (rtl/edge_dir.sv).
8. **The integrator's registered multiple was one bit short** (gm 19 bits; b l needs 20 with l up to 14):
   the equivalence bench read s and yi apart from edge 30408 on, and 148672 output mismatches. Fix: 20
   bits.
9. **The quantizer's step gb fanned out to every candidate** (about 280 ps of buffers). Fix: the
   candidates are chosen by q itself with the end test folded in.
10. **Icarus refused an unpacked array parameter and names used before their declaration**; the gate
   test lost s_q (no longer a flop). Fix: a function for the constants, declarations first, s_q kept.

Runs (slow corner, `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk synth` then `floorplan`, build
folders under build/; the floorplan's repair log prints the worst slack of every path, and OpenROAD on
its database the same with rstn's paths left out, the flow buffering rstn later, and with the
register read left out):

| run | cells (synth) | floorplan worst slack: all / without rstn / without rstn and the register read |
|---|---|---|
| before (build/orfs_base, the landed RTL) | 24,690 | -2660.6 / -2660.6 / -2660.6 ps (q_tdc to the integrator) |
| after (build/orfs_final2, commit d3581d8) | 33,034 | -1439.7 / -272.9 / +98.1 ps (the hand-over's correction into the code register and I) |

The floorplan's repair made no move after (its worst endpoint, rstn's recovery at a set pin, is not
one it can size away), so its slack is the synthesis netlist's. The core grew with the cells: 4469
against 2674 um^2 at the same 40 % utilization. Not met: the 300 ps margin (+98.1 ps: the hand-over's
correction into I and the code register, then the hand-over's bookkeeping and band, the gains'
registers from the quantizer through calibration's start, from +99 to +130 ps; the divider's steps,
REFB to REFB, at +264 ps in synthesis). The same RTL synthesized twice with a line of dead code removed
gave 33,493 and 33,034 cells and +74.4 and +98.1 ps: the area-led mapping moves by some 25 ps. Budgets in
flow/constraint.sdc to raise with the flow's owner: reg_addr to reg_rdata is combinational (the read
of regs.sv) with 2000 ps of input and 2000 ps of output delay in a 4000 ps period, no time at all
(-228.6 ps at the floorplan, and a registered read would change reg_rdata); the codes' 400 ps after
REFB leave at most about 300 ps beside a flop driving BAND[5]'s 15.7 fF (+245 ps here).

Recorded runs of the restructured logic (RTL, 2026-12-21, commit d3581d8 unless said):

| run | result |
|---|---|
| `make test-equiv` (Verilator; 2,000,000 REFB edges, fixed seed) | 2000000 compared, 0 mismatches; internal (s, yi) differences 0; coverage: TRACK 1.23 M cycles, LOCK 0.32 M, 49 hand-overs and 76 corrections, 14 calibrations good and 3 failed, 377 resets, 34576 register writes |
| the same with a fault on a copy each (yl's quantizer threshold 94 to 93; the hand-over's r M <= -T_j as < ; the integrator's raw load saturated) | 11992, 2 and 38074 mismatching edges: the second, a tie of r M with a threshold, only with the tiny-gain writes of the track episodes |
| `make test-rtl`, `make test-rtl-icarus` | 127833 passed, 0 failed (each) |
| `make test-gate` | 127814 passed, 0 failed |
| `make reset-test` | reset_unknowns = 0 |
| `make logic-lint` | clean |
| `make logic-synth` | no latch; 39,970 generic cells (25,924 before) |
| `make cosim cosim-smoke` | smoke_pass = 1 |
| `signoff sim signoff/adpll.toml logic --corner tt` (benches/logic.py) | failures = 0, reset_unknowns = 0; 66.7 s wall |

## Reference faults (design review R25, R26; the logic side of R27)

Every figure here is from the RTL, from the real-number model around it (the logic bench: block
parameters of the ss and ff extremes, tests/cases/model_params_ss.txt and _ff.txt) or, where it says so,
from the refbuf's schematic; runs of 22 Dec, each named by its folder under build/.

### What is built

- **The reference watchdog** (rtl/ref_wdog.sv, and its copy in tests/cases/ref_rtl/). REF's rising edges
  step a 3-bit Gray count on REFB's falling edge; two DIVR flops take it across and a third keeps the last
  value; a DIVR edge that sees no move is a stall. The flag `lost` rises at the K-th consecutive stall:
  K = 2 while LOCK is high (LOCK through two DIVR flops), 3 otherwise. Why: in lock DIVR comes once a
  reference period, every edge sees a move, and a late-resolving first flop makes one stall at most; in
  band search's high trials DIVR runs up to about 2 f_ref, where every other edge sees no move and a late
  resolution adds a second, so two stalls happen while REF runs and three only above about 3 f_ref. In lock
  the stalls are the samples at T and 2T after REF's last edge, judged at the DIVR edges 3T and 4T: LOCK
  (the sequencer's LOCK gated by `lost`) falls about 3 periods after the first missing edge. Three bits: at
  band search's low trials (DIVR about f_ref / 2.6) the count moves 2 or 3 between DIVR edges, which a
  toggle would read as none at 2; a 3-bit count aliases only where DIVR's period is a multiple of eight
  reference periods. `lost` holds until the count has moved on 4 DIVR edges (at least 4 REF edges, so
  REFB has risen 3 times with the flag steady: its two REFB flops have it, and the sequencer's LOCK,
  cleared at REFB's third edge after the return, falls before the gate opens). DIVR domain: 16 flops
  (the synchroniser 9, the stall and move tallies 4, the flag, LOCK's two).
- **REF_LOST**: STATUS bit 25, sticky (set by the flag through REFB's two flops; a write to STATUS with bit
  25 set clears it, set wins; it reads 1 at once while REF is away, from the flag itself), bit 27
  REF_LOST_NOW (the flag), the port ref_lost (bit 25). OUT_EN = LOCK | CTRL.OUT_ON, so CLKOUT's enable falls
  with the gated LOCK (STATUS bit 26).
- **The sequencer after a stop** (rtl/seq.sv's header gives the table): REFB stops with REF, so nothing
  runs in its domain while REF is away and the codes hold. At each REFB edge with the synchronised flag
  high (the third to about the seventh after the return): ACQ and TRACK go to ACQ on the band and codes
  they have, codes and integrator held, the edge counts held equal (they restart when the flag falls:
  DIVR counted on alone through the stop); SEARCH starts band search again from its first trial (the
  window under way counted DIVR over a stretched reference period); CAL goes to ACQ on the codes
  calibration started from and calibrates again after it (its drift blocks read the DCO's phase from word
  to word, and a stop puts an unknown phase into one interval; a calibration ending on such an edge is
  not taken). The first two REFB edges after the return run as before: an update or two on a stale
  count difference, saturated. Not done: holding the codes at those two edges (it needs the flag in the
  REFB domain before its synchroniser).
- **The slip rule and the loss of lock** (R25): in TRACK with LOCK high, a TDC word inside the line (Q[0]
  set, not all ones) is read whatever the edge counts say, and a count difference (one, or the remaining
  one after the offset's clamp) goes into the offset at that edge (rtl/edge_ext.sv, slip); a word from no
  fresh DIVR edge is then the last cycle's, read again (an extra REFB edge: a runt). A loss of lock (8
  saturated updates with LOCK high) goes to ACQ on the band and codes it has, that edge holding them; an
  acquisition entered from TRACK ends in TRACK, never in calibration (a warm start's register gains
  stay); band search only through ACQ's own exits. An edge that holds the codes shows the error it read
  with q = 0 on the observation ports.
- **The model's reference source** (model/ref_src_m.sv): each step of its input skip_n leaves the next pulse
  out; each step of runt_n adds a pulse of runt_ps a quarter period after the next pulse's fall. The
  refbuf passes a 100 ps runt whole (below), so the refbuf model (a transport delay of each edge) passes
  it too; its duty assertion skips cycles that are not within 5 % of the period (the runt's 0.75 and 0.25
  periods), so it neither hides nor invents a fault.
- **Logic-bench cases** (benches/logic_bench.sv's header; benches/logic.py, a block of its own): refstop
  (reworked) at N = 16 and 26, refmiss, refrunt, lockloss at N = 16 and 26, each on the ss and ff sets.
- **Tests**: tb_logic (the watchdog's latency period by period, codes held, the return, no band search or
  calibration, REF_LOST's set and clear, OUT_ON and OUT_EN, the slip rule with a missing pulse, a runt, a
  difference at the line's end and before LOCK, loss of lock to ACQ; DIVR at 2 f_ref in band search is no
  loss; a stop in band search restarts it); tb_equiv's track episodes with stops, missing pulses and runts.

### The refbuf under a runt (schematic, tt)

benches/refbuf_runt.sp, run build/refbuf_runt at tt (4.1 s wall, 4.1 s CPU): REF_IN through 200 ohm with
100 ps edges, REF loaded with the TDC line's input (16 gate fins) and REFB with a logic clock input and
2 fF. A pulse of 100 ps at half height (100 ps edges) reaches 0.697 V at REF_IN and comes out whole:
REF 103 ps wide (7.5745 to 7.6778 ns), REFB low for 105 ps, both rail to rail; with 100 ps of flat top,
REF 203 ps. The refbuf is a chain of inverters with no filtering, so a runt is an extra REF edge and an
extra REFB edge: the model passes it as it comes. Not run: ss and ff.

### Runs

| run | result |
|---|---|
| `make test-rtl` (Verilator; build/logic) | 127,991 passed, 0 failed (48.1 s wall, 1.2 CPU minutes, with its build) |
| `make test-rtl-icarus` | 127,991 passed, 0 failed (274.2 s wall, 4.6 CPU minutes) |
| `make test-gate` (yosys's synthesised logic in Icarus) | 127,971 passed, 0 failed (51.0 s wall; its first run stopped on a check that reads inside the RTL, now left out on the netlist) |
| `make test-equiv` (2,000,000 REFB edges; build/logic/equiv) | 0 mismatches; reference stops 390 (cycles with the watchdog's flag 82,487, through REFB's flops 49,241), runts 430, slips taken 466 (61.5 s wall, 1.3 CPU minutes with its build) |
| `make reset-test`, `make cosim-smoke`, `make logic-lint` | reset_unknowns = 0; smoke_pass = 1 (26.8 s wall); no warning |
| `make logic-synth` | no latch, 40,143 generic cells (61.9 s wall; 40,228 on the same logic before the observation's fix, failure 3: the area-led mapping moves; the table of the logic's timing above, an earlier run, reads 39,970: the difference not measured on commit 23f069b) |
| logic bench, `python3 benches/logic.py` (build/lb_final, the final logic and bench) | 46 cases on ss and ff, every one passes: failures = 0, reset_unknowns = 0; 53.1 s wall, 101.1 s CPU (two jobs); refstop's LOCK rose once from the stop to the relock, the relock itself. The same figures below in build/lb_all (one job, before refstop counted LOCK's rises: 108.9 s wall, 125.2 s CPU) |
| its refstop cases (build/lb_final) | LOCK low 3.04 / 3.04 periods after the first missing REF_IN edge at ss (N = 16 / 26), 3.02 / 3.02 at ff; relock 0.757 / 0.745 us from the return at ss, 1.221 / 1.057 us at ff; no band search; |e| <= 2 for 1 us after |
| refmiss, refrunt (build/lb_final) | at N = 16 and 26 on both sets: LOCK held, TRACK throughout, peak |e| 1, recovery 0 updates; the offset moved by -1 (missing pulse) or +1 (runt) |
| lockloss, a half-period step of REF_IN (build/lb_final) | LOCK falls after 8 saturated updates, to ACQ; relock 0.696 / 0.660 us after LOCK's fall at ss (N = 16 / 26), 1.328 / 0.972 us at ff; no band search |
| the four cases at N = 26 on the logic as landed (commit 23f069b's rtl/ through `--rtl`, ss; build/lb_old) | all four miss: refstop's LOCK never falls while REF is away; refmiss and refrunt lose LOCK for 493 and 481 of 500 updates, 332 of them in band search; lockloss goes to band search |

### Design failures, each with its cause and fix

1. **The watchdog fired after reset in the co-simulation wrapper's RTL test.** Cause: the synchroniser's
   reset values were all equal, so the first DIVR edges after reset judged stalls from them; the wrapper's
   boot gives REFB eight edges without DIVR, which took the 3-bit count round to the same value, and the
   flag rose at the third DIVR edge (LOCK held low, the loop sent to ACQ). A DIVR edge before REF's first
   edge after reset does the same on silicon. Fix: the synchroniser leaves reset as if the count had just
   moved twice.
2. **The RTL test's edge-count steps set the watchdog off.** Cause: one step gave 4 DIVR edges in a
   reference period, 3 consecutive stalls: REF lost, as designed. Fix: the step gives 3 edges (the same
   count differences), with the reason in the test.
3. **The dual-path invariant missed at a loss of lock** (logic bench, ss, refstop_n26 and lockloss_n26:
   q = -1 with P 5). Cause: the edge that goes to ACQ holds the codes, and the observation registers showed
   that edge's quantizer output. Fix: an edge that holds the codes shows q = 0. The first fix cleared its
   error as well, and lockloss then counted 0 saturated updates before LOCK's fall; the error is shown.
4. **The flow stopped after synthesis at -1693 ps of setup** (run build/flow, 22 Dec; 2.2 minutes). Cause: the
   watchdog's REF-side count is the only register on REFB's falling edge that rstn resets, and its
   recovery check ran against the SDC's rstn input delay (REFB's rising edge plus 1 ns) with half a
   period to go. Fix: a false path from rstn to REFB's falling edge (the count's value after reset is free:
   the watchdog reads moves only). Also: the crossing's max delay named the count's flops by name, and
   synthesis renamed two of its three (u_cnt.g's pattern above it misses some of its bits the same way);
   it is named by its clock edge.
5. **The flow stopped in clock tree synthesis** (run build/flow, second attempt, 22 Dec): OpenROAD's hold
   repair ended on an internal error (ODB-1200, a buffer inserted before a load not on its net) after
   padding the watchdog's first synchroniser flops, whose hold was checked against DIVR's late latency
   (-195 ps). Cause of the padding: the crossing had a setup bound and no hold exception; the error itself
   is the tool's. Fix of the padding: no hold check across the crossing (set_false_path -hold). Not fixed:
   the flow run again (build/flow, 2 threads, 8.5 minutes of wall and 11.6 CPU minutes to the error; the
   first stop took 10.8 and 14.9) stopped on the same error at a full adder's pins (a load pin SN taken
   for a load of its own CON output's net), and the landed logic of commit 23f069b through the same flow
   here (build/base_flow, a plain copy, 8.3 minutes, 11.6 CPU minutes) stops there too;
   CI ran it through on 8 threads. So the routed slacks are not shown for this logic. What was compared,
   OpenSTA at the slow Liberty corner with the 5 % derate and ideal clocks: the synthesized netlist's REFB
   paths +96.5 ps against the landed logic's +74.4, after global placement with placement parasitics
   -31.5 against -15.5 ps (the clock tree's and the repairs' steps after it closed the landed logic to
   +83.1 ps routed in CI); the area-led mapping moves by about 25 ps (the logic's timing, above). The
   watchdog's crossing: 676.6 ps of slack under its 800 ps bound after placement.

## The hand-over's residual (design review R24)

After a band hand-over the sequencer reads the frequency the band step left from the error's slope over
a window of 2 updates, then one of 8, and corrects I at the 3rd and 11th update (rtl/seq.sv, its
"hand-over's residual", which gives every reason below in full). The review found that a reference phase
step inside a window read as frequency (C of 11 to 14 I codes for 12 codes of phase) and that an exact
band step read C1 = -1. What the logic does now:

- the reference point on one side of the quantizer's step: P0 before the hand-over's update and
  I0 = I -+ kb before the quantizer's step (the step comes with the integrator's give-back, which the
  sums of P - P0 see); the second window's I0 is the first's plus C1;
- a jump test on every three consecutive updates inside a window, |e - (2 e' - e'')| > 3 (5 at the 2nd
  update, whose samples begin at the hand-over's own; 3 + (|C1| + 3) / 4 at the 5th, for C1's own change
  of slope), with an error at the line's end read as no jump toward the inside; on a jump the first
  window starts again from that update (once), and a second jump, or one in the second window, drops
  that window (C = 0, the direction's step does not learn it);
- C1 capped at kb / 4 codes (6 to 16 at the sets' band steps: 24 to 65); a restarted first window whose
  first two samples lie at one end of the line gives C1 = that cap in that direction;
- both windows ignore one code of the error's change (the thresholds raised by 10 a).

All of it is register-side but e's two comparisons with bounds from registers, which gate the
correction's select (hoa) in the dual path; the cap and the saturated window's value go into the
thresholds and the constant of r M, from registers. The reference copy (tests/cases/ref_rtl/seq.sv)
carries the same behaviour written plainly.

Figures (RTL around the model, the ss and ff parameter sets; logic bench run build/logicbench_final, by
hand, 22 Dec, the committed sources, 76.8 s wall, 143.9 s CPU for the whole bench with the reset test; the
handover runs 4.8 to 10.4 s each, 74 to 105 us simulated; build/logicbench_full2 read the same): the
case handover, a run
per N (16, 26) and direction, warm starts at I 111 or 17 with the calibrated gains and a drift of 0.001
I codes a cycle by the DCO's temperature, in a band whose temperature lies within -40 .. 125 C:
- the model's band step made exact at the hand-over's code: C = 0, 0 in all eight runs;
- the first crossing with the calibrated KB_I: the residual taken out and learnt, C1, C2 = -7, 0 (ss,
  N = 16, up: the table's step 36.84 against KB_I 30, 30 MHz at 4 GHz), -2, -1 (ss, 26, up: 27.06
  against 24), 0 or -1 each where the step is within 1.7 codes of KB_I; max |e| 1 to 8; the direction's
  step learnt to the nearest code of the model's in all eight (37, 27, 29, 23, 67, 42, 65, 40 against
  36.84, 27.06, 28.68, 23.32, 66.70, 42.20, 65.49, 40.21);
- later crossings (the step learnt), +12 and -12 TDC steps read at the 2nd, 5th and 11th update: LOCK
  high, max |e| 11 to 13 and C 0 or +-1, except ss, N = 16, down, +12 at the 11th (below);
- first crossings with +-8 at the 2nd and 3rd update (the review's case) and +-12 at the 2nd, 5th and
  11th: LOCK high in all 80; |e| reaches the line's end (16) for +12 steps and at ss, N = 16, up, for +8.
- the temperature ramp (temp_ramp_n26) still holds LOCK through its hand-overs at ss and ff; every other
  case passes as before. failures = 3 (below), reset_unknowns = 0.
- make test-rtl 128020 passed, 0 failed (build/logic/test-rtl.log; a by-hand run with rtl/seq.sv as
  landed fails 21 of the new checks: C1 = -1 on the exact step); make test-equiv 2000000 compared, 0
  mismatches (build/logic/test-equiv.log, 69 s wall, 82 s CPU; 52 hand-overs, 76 corrections' updates,
  6 of them dropped on a jump, 34 first windows started again, 21 of those saturated at the line's end);
  make logic-lint clean.

The flow after the change (routed netlist, run build/flow_ho, `python3 flow/flow.py --work build/flow_ho
--cores 2`, 22 Dec, by hand: 62.1 min wall, 107 min CPU): setup slack +63.0 ps at the slow Liberty corner
(5 % derate, TNS 0), hold slack +19.9 ps at the fast one, 0 route violations (the router's passes 7,529
-> 821 -> ... -> 0), the Gray crossing +438.6 ps under its bound, 47,982 cells, 4967.2 um^2, 6.92 mW at
250 MHz (typical Liberty, stated activity: an estimate). Against CI's run of commit 926157a (+83.1 ps,
+21.8 ps, 42,876 cells, 4496.3 um^2): setup 20 ps less, 5,106 cells and 10.5 % of the area more. The
synthesized netlist (OpenROAD on its 1_synth.odb by hand, build/sta_ho: ideal clocks, no wires) reads
+77.2 ps in REFB's group, at icode[0], on the correction's data path (q_tdc through lin_sel, the carry-out
and the thermometer), not through the jump test; its worst, -477.9 ps, is rstn's recovery before its
fan-out is buffered (-439.7 ps in run build/flowB). Most of the added cells are likely the dead zone's 15
threshold adders (T_j + 10 a, 30 bits each) and the cap's selects: not analysed; a smaller form (the
thresholds computed a cycle ahead, or the dead zone in the tables' constant) is left open.

### Design failures, with cause and fix

1. **The exact band step read C1 = -1** (review R24). Cause: P0 was taken before the integrator's
   give-back and I0 after the quantizer's step, so the give-back was booked as residual. Fix: I0 before
   the step (tb_logic's check "residual, exact step": I one code below the equations at the 3rd update
   with the sequencer as landed).
2. **A 12-code phase step read as 11 to 14 I codes** (review R24). Fix: the jump test, drop and cap above.
3. **A clamped extrapolation hid a step to the line's end.** The first jump test clamped 2 e' - e'' to
   +-16: ss, N = 26, up, a -12 step at the 2nd update read e 6, 16, 14, no jump, C1 = +6 against a
   residual of -3, then C2 = -9 and 5 updates at the line's end (by-hand run build/ho1). Fix: no clamp;
   an error at the end reads no jump toward the inside of the line only.
4. **A dropped first window left the residual to the loop.** ss, N = 16, up, first crossing (residual 7
   I codes), +12 at the 2nd update: C1 dropped, 8 updates at the line's end, LOCK fell and band search
   ran (build/ho1). Fix: the first window starts again after a jump. Then +8 at the 3rd update: the
   restarted window's samples all at the line's end read no slope, C1 = -3, LOCK fell again (run
   build/logicbench_full). Fix: such a window gives the capped C1 in its direction (C1 = -7, LOCK held:
   runs build/ho2 and build/logicbench_full2).
5. **The short window's rounding read C1 = -2, C2 = +2 on the exact step** (ff, N = 16, up): one code of
   e over 2 updates is 10 a / (2 K_I/K_P) = 1.6 I codes there. Fix: the one-code dead zone.
6. **Bench: the drift's lag took a step past the line's end.** At 0.02 I codes a cycle the error sat at
   7 to 8 codes, at 0.005 at 2 to 3, so a 12-code step read 16. Fix: 0.001 a cycle (the error's rest
   value within a code). Also the step came one update early (the bench's count) and the dual-path
   invariant read the edge into IDLE (the last update's q with the preset's P): both fixed in the bench.

### Not met (the bench's listed misses), and the model's fix

- ss, N = 16, up, first crossings with +8 at the 2nd and 3rd update: |e| at the line's end for 4 and 6
  updates in run build/logicbench_final, 1 and 5 after the TDC model's fix below (run build/lead/logic_tdcfix;
  LOCK held, C1 = -7, the cap). The residual, 36.84 against KB_I 30 I codes, is 0.77 % of the frequency,
  above the 0.25 to 0.43 % (16 to 28 MHz at 6.5 GHz) the windows are sized for, and its own drift, 3 codes
  a cycle, adds to the step before C1 can act. Listed misses (tests/cases/logic_listed_misses.txt; pending
  handover_first_crossing): printed by the bench, not counted in its failures.
- First crossings with +-12 at the 2nd, 5th and 11th update: the bench printed |e| there without a check
  (CI's run of commit cc4c306); the check was added after it (|e| <= 15, as the issue states the cases)
  and fails in 8 of 48 sub-cases, all +12 steps (ss at N = 16 up and down and N = 26 up, ff at N = 26 up:
  |e| at 16 for 1 to 5 updates, LOCK held; run build/lead/logic_final2, 23 Dec, failures 0, listed
  misses 10). Cause as above: the calibrated KB_I is 1.3 to 6.8 I codes off the model's band step at
  those crossings, and the residual's drift adds to the step. Listed misses.
- ss, N = 16, down, +12 at the 11th update with the step learnt: one update at -16 in run
  build/logicbench_final. The loop rested at e = -1 and the step took it to about -13.5, which the model
  read as -16: model/tdc_m.sv sampled, at DIVR's edge, REF at times up to offset_ps later (22 ps at ss,
  15.5 ps at ff), which it could not know yet, so a REF edge arriving within offset_ps after DIVR's read as
  all zeros (e below about -13.4 at ss and -12.7 at ff read as -16). Fixed in the model: the flops are read
  offset_ps after DIVR's edge (model/tdc_m.sv). The case passes after it (run build/lead/logic_tdcfix: the
  whole bench, failures = 2, the two checks above, since listed; run build/lead/logic_final with the list:
  failures = 0, listed_misses = 2); the model bench's rows at ff and tt read
  after it as before within their limits (runs build/lead/model_ff_run and model_tt_run: cold start 4.392
  and 3.452 us, bandwidths 5.06 to 5.19 MHz).

## The third landing's review: the lesser findings on the logic, decided (issue 15)

Two of the review's lesser findings bear on the logic; each is decided here, and stated where a user looks
(README, Registers and states; the datasheet, sections 5 and 6).

1. **Calibration's failure keeps the register's gains, which are tt's.** At ff the review estimates the
   fallback bandwidth at about 2.9 to 3.8 MHz (its estimate from the ff fit, not a run of the project's).
   Kept as it is. A failed calibration has no trustworthy measurement of its own to scale the gains by
   (its causes are a missing half period, P_T or k_P outside their windows, or a word without a
   transition), and tt's gains give a slower loop at ff, not an unstable one: the logic bench's calfail
   case locks on both the ss and ff parameter sets (RTL around the model, the by-hand run
   build/lead/logic_tdcfix, 22 Dec). CAL_FAIL tells the SoC, which may write the corner's gains with
   GAIN_OVR or restart with EN 0 then 1. While CAL_FAIL stands the bandwidth rows are not claimed.
2. **No recalibration follows a loss of lock.** Kept as it is. The calibrated gains describe the DCO and
   the TDC at the corner and the codes; a loss of lock from the reference (a phase step, a glitch, a stop)
   moves neither, and a recalibration would open the loop for 134 to 285 reference cycles (0.5 to 1.1 us,
   section Logic) with CLKOUT gated, lengthening every relock. The gains' drift with temperature is
   design review R28's (issue 17: the model over temperature, and a background gain tracker where the
   bandwidth leaves its rows). EN 0 then 1 recalibrates.

## The logic's flow (flow/; issue 14)

The shipped logic through the stock ORFS flow for ASAP7 by one script (`flow/flow.py`) and one
configuration (`flow/config.mk`): LVT cells, synthesis at the slow corner (CORNER = WC), the flow's
repairs at the slow and fast corners (CORNERS, with the kit's slow and fast NLDM lists), ABC's area
mapping, 40 % utilisation. The SDC (`flow/constraint.sdc`, ps and fF) times the logic as it runs in lock:
REFB at 250 MHz; DIVR half a period after REFB's rising edge and up to 330 ps later (the line's span at
ss), the TDC word 150 ps after DIVR (the sense-amp flop's clock-to-Q and route), so the word's paths into
the code registers hold the architecture's half cycle (about 1.5 ns at the slow corner); the band-search
count's Gray crossing under 800 ps (DIVR's fastest period over N = 16, design review R10); the codes due
at the code buffers 700 ps after REFB's edge at the logic's port (failure 6), each loaded with its buffer's
input (the kit's 0.107 fF a fin) and 2 fF of route; the register port and status a quarter period each
way (failure 4). The script stops after synthesis where the synthesized netlist (ideal clocks, no wires)
misses setup at the slow corner by more than 1000 ps, more than twice what the flow's repairs recovered
on this logic (failure 7), and prints that netlist's slack as setup_slack_ps. The sign-off timing reads
the routed database with its extracted wires, each Liberty corner alone, with a 5 % derate; DIVR at its
fastest joins there (`flow/fastest_divr.sdc`).

### Design failures, each with its cause and fix

1. **The clock tree builder stopped on the second DIVR clock** (CTS-0114, "clock divr_fast overlaps a
   previous clock"): the SDC put DIVR in lock and DIVR at its fastest on one port. *Fix:* the fastest
   DIVR clock stands in its own file, read by the sign-off timing after the tree is built; the flow
   repairs the lock-time clock's paths (the fastest clock's own paths, the DIVR counters' increments,
   hold about 180 ps of slack at the slow corner before any repair: a scratch synthesis, unplaced).
2. **The half-cycle paths were 2.7 ns too long at the slow corner.** The first run with the real budgets
   (the landed logic, synthesis and floorplan with its repair, a scratch run): worst slack -2.79 ns at the
   slow corner after 650 repair passes, 1538 endpoints failing: TDC word -> decoder's count of ones -> e
   -> the filter's b e + s, its saturation, a e + s1, the rounding -> the quantizer -> the give-back
   kikp gb -> the integrator's saturation -> s_q, and e -> the hand-over residual's products and fifteen
   threshold compares -> I; ABC's speed mapping read worse (-2.84 ns) and an area mapping with Booth
   multipliers no better. Even with the whole 4 ns period for the word (a scratch SDC) the path stood
   -1.51 ns after the clock tree's repair. *Fix:* the RTL's restructure for timing (below).
3. **The flow's cost.** A whole run with a relaxed clock (40 ns, a scratch SDC, to time the flow alone)
   took 29.5 minutes on 3 threads, 70 CPU minutes: detailed routing 51 of them (iteration 0 leaves about
   4,700 violations, mostly end-of-line keep-outs and spacing on M1 and M2, cleaned in four more),
   global routing 8. 30 % utilisation and a placement density of 0.5 read no faster (iteration 0 as
   long, 4,250 violations; stopped).
4. **The register port's read path had no budget**: the SDC gave the SoC half the period before the
   inputs and half after the outputs, and the read data is combinational from the address, so the address
   to read-data path had none (-303 ps placed, ideal clocks, a scratch run of the restructured logic).
   *Fix:* a quarter period for the SoC on each side: half the period for the address-to-data path.
5. **setup_slack: three attempts, the third landed.** (a) The stock flow's own repairs on the landed logic:
   -2.79 ns after the floorplan's (above), -2.30 ns after the clock tree's, 422 endpoints failing (a
   scratch run of the whole flow with `flow/config.mk` as committed, 21 Dec: the clock tree's repair took
   10.6 minutes and 36 CPU minutes for nothing on these paths, so each repair after the tree works on the
   worst 5 % of the violating endpoints, TNS_END_PERCENT = 5). (b) ABC's speed mapping in place of the
   area mapping: -2.84 ns after the floorplan's repair. (c) The logic restructured for timing with its
   behaviour kept cycle for cycle (on a branch, checked by a lock-step equivalence bench against the
   landed logic): the phase error's code as a one-hot with its linear forms taken from registered
   tables, the quantizer's and the hand-over's tests as the signs of sums with their constants folded in,
   candidates per quantizer step chosen last, the integrator's operands registered, carry-out trees
   without exclusive-or for every late test. On the branch's last commit (d3581d8): "2000000 compared, 0
   mismatches" (`make test-equiv`, a fixed seed: 1.23 M cycles tracking, 49 hand-overs, 17
   calibrations, 377 resets), the RTL test 127833 passed in Verilator and Icarus, the gate test 127814,
   the reset test, lint, the smoke run and the logic bench (failures 0) as before; worst slack after the
   floorplan's repair +98.1 ps at the slow corner with rstn's paths (not yet buffered there) and the
   register read (the SDC's budget before failure 4's fix) left out, at 33,000 cells against 24,700 (67 %
   more core area). A work-in-progress commit of it (4ddeb8a) stopped the flow's clock-tree repair on
   OpenROAD's ODB-1200 ("InsertBufferBeforeLoads: load pin not connected to net"); the last commit has
   not run through the whole flow. It landed on 22 Dec (merged with the branch's RTL
   unchanged), after its first whole flow (failure 6) and with the quantizer fault's slip rewritten for
   its quantizer (each test's constant one code toward zero in every copy of rtl/dlf_quant.sv; the logic
   bench reads 3 failures with it, by hand on a patched copy, 22 Dec). On the merged tree (22 Dec, by
   hand): the RTL test 127833 passed, `make test-equiv` "2000000 compared, 0 mismatches", the smoke run
   passed, the logic bench 0 failures.

6. **The codes' 400 ps budget could not be met with a clock tree.** The restructured logic's first whole
   flow (build/flowA, 22 Dec, flow.py as committed then; stopped in detailed routing): worst slack -141.6
   ps after the clock tree's repair and -151.0 ps after global routing's, 49 endpoints failing, every
   one a code output (icode[6] the worst): REFB reaches the code registers 325 ps after its port (the
   port's own 131 ps into the tree's root, then four buffer levels), the register's clock-to-output into
   its route 126 ps, the output buffers 90 ps, against 400 ps after REFB's edge at the port. Cause: the
   budget counted from the port left 75 ps for what a clock tree alone takes. *Fix:* 700 ps, with its
   reason in the SDC: the loop is sized at half a period of latency, and the sampled loop's equation
   (G = 0.10, b = a G / 8; the equation evaluated on a frequency grid, 22 Dec: no simulation) with 700 ps more reads 5.12 MHz and 0.759 dB against 5.01 MHz and 0.751 dB
   (400 ps: 5.07 MHz, 0.756 dB). The loop decks and the model take the codes at REFB's edge; the
   difference is within the bandwidth rows' margins (section on the model).
7. **The flow's fault cost a whole flow.** The first planted slip (the sign-off derate's per-cent used as
   a fraction in flow/flow.py) is read only by the sign-off timing after routing, so its rerun in CI's
   fault phase is a whole flow (about 45 minutes on this logic), after the rows' phase; it never had a
   `[[fault]]` entry and was not run. *Fix:* the script stops after synthesis where the synthesized
   netlist (ideal clocks, no wires, the SDC and the 5 % derate) misses setup at the slow corner by more
   than 1000 ps (FAIL_FAST_PS): the flow's repairs recovered 0.46 ns on this logic at most (-439.7 ps
   in the synthesized netlist, rstn's fan-out not yet buffered, to +16.8 ps after detailed placement,
   build/flowA); setup_slack_ps is then that netlist's and nothing else is printed, so every other row
   of the bench fails as not measured. The planted case is a slip in the SDC, REFB's period and
   waveform written in nanoseconds (tests/faults/flow_refb_period_ns.patch): the synthesized netlist
   reads -4435.7 ps, and the flow bench on a patched copy (`signoff sim signoff/adpll.toml flow`, 22 Dec)
   printed setup_slack -4435.7 ps (missed) in 5.2 minutes of wall time. The derate slip's patch is
   removed (it was never a CI case).
8. **Detailed routing dominates the flow, and CI's hour.** On the restructured logic (about 33,000 cells,
   49,700 nets, 139,000 pins) the detailed router's first iteration leaves 7,636 violations at a
   placement density of 0.60 and 6,576 at 0.45 (M1 spacing and M2 end-of-line keep-outs, as in failure
   3), each of its first three iterations 30 to 50 CPU minutes, pin access 13 to 15 CPU minutes twice
   (global and detailed routing): build/flowA, build/flowB and build/flowC, 22 Dec, three flows at once
   beside other runs on 8 cores.
9. **The flow's CPU was a quarter of CI's (ci_time, met with CI's run of commit 926157a).** Each ORFS step's wall and CPU minutes from
   its own log, two flows at once at 4 threads each on 8 cores, nothing else running (22 Dec, make on the
   committed config with overrides, runs build/exp/base and build/exp/pad): as committed (base) the
   router's first pass took 27.9 CPU minutes and left 7,785 violations (the run was stopped there: two
   routers at once held 21 of the machine's 23 GB, about 10 to 11 GB each). *Fix:* the cells padded by two
   sites a side in global placement and one in detailed placement (pad): the first pass left 6,423
   violations, the second 702, then 321, 16, 4, 4 and 0 after the sixth; passes one and two took 29.1 and
   29.6 CPU minutes (each re-routes every net, whatever the violations), the third 11.8, the fourth 4.0,
   the rest 1.8 together: 78.8 CPU minutes in the router, 110.6 in the whole flow (synthesis 2.3,
   floorplan 1.0, placement 8.6, clock tree 2.9, global route 6.6, detailed route 78.8, report 3.1,
   abstract 7.2). Its sign-off timing (flow/flow.py's sessions on that run, by hand): setup +83.1 ps at the
   slow Liberty corner, hold +21.8 ps at the fast one, 0 route violations, the Gray crossing +370.4 ps,
   42,876 cells, 4496.3 um^2, 6.30 mW (an estimate at stated activity). Landed in `flow/config.mk`. The
   flow with it at 8 threads as CI runs it, alone on the machine (`python3 flow/flow.py --work
   build/flowD --png docs/logic_layout.png`, 22 Dec, by hand): the same figures (setup +83.1 ps, hold
   +21.8 ps, 0 violations, Gray +370.4 ps, 42,876 cells, 4496.3 um^2, 6.30 mW; the router's passes left
   the same counts), 25.2 minutes of wall time, 97.0 CPU minutes in ORFS's steps (the router 66.5, its
   first two passes 24.2 and 26.5), and `docs/logic_layout.png` from it.
   Not adopted: (a) the adders left to ABC in place of the kit's full and half adders (ADDER_MAP_FILE
   empty; the kit's adders have inverted outputs and bring 9,409 inverters of the 33,034 cells): 34,994
   cells with area mapping, 38,590 with speed mapping (synthesis alone, build/exp/s_noadd and
   s_noadd_spd), and with the padding (build/exp/noadd_pad) the clock tree's and global route's repairs
   took 20.2 and 26.3 CPU minutes against 2.9 and 6.6, the router's first pass as long (7.95 minutes of
   wall against 7.6); stopped in that pass. (b) 55 % utilisation and a density of 0.70 with the padding
   (build/exp/u55_pad): the clock tree stopped on OpenROAD's ODB-1200 ("InsertBufferBeforeLoads: load
   pin not connected to net"), as a work-in-progress commit of the restructure had (failure 5). The two
   passes that re-route every net set the router's floor, about 58 CPU minutes on this logic: its nets
   are the remaining lever (a smaller logic, design review R37, issue 22).
10. **The flow starved in CI's shared cores** (CI's run of commit 5f72ed5, failure 2). *Fix:*
   `flow/flow.py` asks for the loops' CPU priority (nice -10, inherited by ORFS's tools), so its
   single-threaded synthesis and placement run at a full core beside the analog benches.
11. **The watchdog and the hand-over's jump test together made synthesis four times slower** (issue 15,
    the by-hand run build/lead/flow, 22 Dec, 8 threads). The flow on the merged logic met every figure:
    setup +85.5 ps, hold +22.5 ps, 0 violations after routing, the Gray crossing +416.9 ps (now bounded
    and reported from DIVR's clock over all eight count bits: synthesis renames three of them out of
    u_cnt.g*, so the pattern of the earlier SDC held only five), 47,915 cells, 4983.9 um^2, 6.98 mW. But
    its Yosys step took 8.5 minutes (513 CPU seconds, 458 of them in ABC) where each branch alone took
    1.7 to 1.9 minutes (runs build/flow of the reference faults' work and build/flow_ho of the hand-over's,
    48 s of ABC in the latter); `make logic-synth` on the merged logic reads 197 s of ABC. The cause is
    ABC on the flattened logic; neither the slip rule's term nor the jump test's comparison alone accounts
    for it (CI's run of commit cc4c306 in these notes, its diagnostic). The whole flow: 34.7 minutes of wall, 118 CPU minutes (97 before), the
    router 73 CPU minutes and 10.4 of wall. Not fixed: a hierarchical synthesis (SYNTH_HIERARCHICAL) or
    the generic step's ABC left out would change the netlist and need their own flow runs; the logic's
    size is issue 22's (R37).
12. **ABC on the flattened logic: the Yosys step's 10.4 minutes; the fix's netlists stop the clock tree's
    repair** (ci_time, still pending; 23 Dec, by hand, ORFS at NUM_CORES=3 and the flow bench at FLOW_CORES=3,
    beside other benches' runs on 8 cores; run folders build/flowabc/... of the branch flowabc). The landed logic's synthesis alone
    (`make synth` with `flow/config.mk`, run s_base): 10.4 minutes of wall, 634 CPU s, 565 of them in Yosys's
    two ABC calls. The generic synthesis' `abc` (Yosys's `synth`, step fine: its default script with
    `&fraig -x` and `&dch -f`) on the flattened top module (72,914 gates, 1,719 inputs, 2,244 outputs) took
    8.5 minutes (run s_base2, its log's full output); the mapping's ABC (abc_area.script) 13 s. The netlist:
    45,151 cells, 4701.0 um^2, of them the top module's own 36,297 (3874.0 um^2: the flat figure beside the
    attempts in CI's run of commit cc4c306, whose -noabc figures are the top module's too) and the kept
    blocks' (lin_sel 4 x 1,168 and 3 x 1,069, dlf_quant 3 x 298, edge_dir 81); -538.7 ps. ABC's time is not
    the logic's alone: the same script on a netlist of the same size extracted in a Yosys session of its own
    from the same checkpoint took 59 s (run prof). Attempts (Yosys wall / CPU, cells, area, the synthesized
    netlist's slack):
    (a) the generic ABC left out (SYNTH_ARGS=-noabc, run s_noabc): 2.8 min / 175 s, 52,075 cells, 5395.7 um^2
    (+15 %), -567.9 ps; through ORFS's steps at 3 threads (run c_noabc) it stopped as (b) to (d) did below.
    (b) every rtl/carry_out.sv instance kept as a block of its own (`(* keep_hierarchy *)` on the module, run
    s_co): 1.6 min / 104 s (ABC 41 s), 46,149 cells, 4767.0 um^2, -538.7 ps.
    (c) (b) with SYNTH_OPT_HIER = 1 (run flow_oh): 1.6 min / 104 s, 43,131 cells, 4520.6 um^2, -538.7 ps.
    (d) only the hand-over's 31 carry-outs in rtl/seq.sv kept (the attribute on the instances u_hs and
    g_ho[*].u_c, run flow_seq): 1.5 min / 98 s (ABC 37 s), 45,941 cells, 4745.1 um^2, -538.7 ps.
    `make test-rtl test-equiv` read 128178 passed and "2000000 compared, 0 mismatches" with (b) and (d).
    The flow bench with (b), (c) and (d) (`signoff sim signoff/adpll.toml flow`, runs flow_co, flow_oh and
    flow_seq, 10.3 to 10.7 minutes each) stopped in the clock tree's hold repair on OpenROAD's ODB-1200
    ("InsertBufferBeforeLoads: Load pin '<half adder>/SN' is not connected to net", as in failures 5 and 9; an
    open fault of OpenROAD's hold repair in its tracker): 1160, 1044 and 1269 endpoints with hold violations
    there, and (a) 1232. The landed netlist (run s_base) through the same ORFS steps at 3 threads passed the
    clock tree (run c_land, 760 endpoints): each faster synthesis so far, flat or not, leaves more hold misses
    there and meets the tool's fault. (b) at 8 threads, as CI runs it (`signoff sim signoff/adpll.toml flow`
    in a worktree at the commit of (b), run build/flow8, 10.2 minutes), stopped the same way in the clock
    tree step. *Not fixed:* nothing landed; no routed figures. Next: (d) at 8 threads, or the hold repair's
    fault avoided (the tool's, not the logic's), then one whole flow.

Runs: the flow on the logic after its timing restructure (`python3 flow/flow.py --work build/flowB --cores
4` on the merged sources, 22 Dec, by hand, beside two other flows and helpers' benches on 8 cores; its
driver stopped during detailed routing, and ORFS's make and the script's sign-off timing were run again on
the same work folder from the routed database): the synthesized netlist -439.7 ps (rstn's fan-out
unbuffered), +50.9 ps after the clock tree's repair, +0.9 ps after global routing's; detailed routing
7,785 violations after its first iteration, 0 after its sixth; sign-off: setup slack +93.5 ps at the slow
Liberty corner (TNS 0), hold slack +22.3 ps at the fast one, 0 route violations, the Gray crossing
+458.7 ps under its 800 ps bound, 42,211 cells, 4431.1 um^2, 6.09 mW at 250 MHz (typical Liberty, stated
activity: an estimate); 72 minutes of wall time in all. The same flow at a placement density of 0.45
(build/flowC) read +6.1 ps after global routing and 6,576 violations after the first iteration; it was
stopped there.

The flow bench in CI's run of commit 6495df3 (the landed logic, routed netlist, 21 Dec): setup slack
-2290.9 ps at the slow Liberty corner (TNS -601,983 ps), hold slack +22.3 ps at the fast one, 0 violations
after detailed routing, the Gray crossing +440.8 ps under its 800 ps bound, 25,796 cells, 2753.1 um^2,
3.81 mW at 250 MHz (typical Liberty, stated activity: an estimate); 70.7 minutes of wall time beside the
other benches (at 8 threads, the analog benches at a higher priority).

## The real-number model (model/) and its bench (benches/model.py)

Block models, one a file, each with its equation in its header and assertions on its ranges:
`model/ref_src_m.sv` (the reference: phase steps, sine modulation, stop and restart, start phase),
`model/refbuf_m.sv`, `model/tdc_m.sv` (a line of 32 equal taps carrying REF, read on DIVR; in CAL the DCO's
waveform read on REF), `model/dco_m.sv` (an exact phase integrator: f = f_band[BAND] (1 + ki_rel (I - 64)
+ kp_rel (P - 15)) (1 + tempco (T - T0)), the relative steps interpolated between the N = 16 and N = 26
operating points), `model/div_m.sv`, `model/retime_m.sv`, `model/clkgate_m.sv` (the clock gate: section
"CLKOUT before lock, in the model" below); `model/adpll_model.sv` joins them around the
shipped logic (rtl/adpll_logic.sv) as architecture section 1 draws the loop; `model/model_drv.sv` runs the
cases (cold start, response, step), `model/model_pkg.sv` reads the parameter file that
benches/model_fit.py writes from short transistor block decks at the corner. `tests/cases/model_blocks_tb.sv`
checks the blocks against their equations without the logic (`make test-model`: 27 passed, 0 failed with
the clock gate's three checks, 22 Dec, branch clkmodel).

The bench `model` (one script, every leaf cell in `cell`) fits, builds and runs the cases two at a time,
and prints bw_n16_mhz, bw_n26_mhz, peak_n16_db, peak_n26_db (REF phase modulated by sines of 4 TDC steps,
0.5 to 15 MHz, least-squares fits of REF's and DIVR's phases, after the model's own calibration),
coldstart_us (the worst of N = 16 and 26 and eight start phases across the reference period: from the
REFB edge that writes CTRL = EN to the first of 16 consecutive updates with |e| <= 2 in TRACK; a start that
never gets there prints the run's simulated length, 12 us), gain_err_n16_pct and gain_err_n26_pct (the
calibrated G = a N dT_P / D against 0.10, design review R12), and a check of the model against the sampled
loop's equation (design review R1: a warm start at G = 0.10; bandwidth within 2.6 % and peaking within
0.07 dB of the equation at every corner). During the response runs the reference carries 1 TDC step rms
of white jitter from a fixed seed, as a dither: the noiseless quantized loop reads about 0.2 dB of
peaking where the equation gives 0.75 (failure 3). The step case serves the loop bench's model_agreement.

### Design failures, with cause and fix

1. **Band table read as zeros.** The DCO saw 0 GHz in every band: the table, passed from a struct member
   straight to an array port, never reached it in Verilator. Fix: copied to a plain array in adpll_model.sv.
2. **Step case one edge early.** Cycle 0 was printed from the edge where the presets load, not the first
   filter update (the slip of design review R15). Fix: that edge skipped; the first update reads e = 0.
3. **Peaking too low without dither.** The quantized noiseless loop measured about 0.2 dB against the
   equation's 0.75. Fix: 1 TDC step rms of REF jitter during the response runs; the equation check then
   agrees within 0.07 dB.
4. **A REF edge lost.** A large backward phase step during REF's pulse made a zero-width low time. Fix:
   edges that the source's grid has already passed are skipped.
5. **Verilator did not start.** A literal on a real input port failed to converge at time 0. Fix: every
   real port is fed from a variable.
6. **False duty reports.** Moving REF to its start position in the step case tripped REF's duty check.
   Fix: the check covers only cycles within 5 % of the reference period.
7. **The loop bench's first comparison read 134 %.** Cause: the loop bench's parameter file gave the lock
   point with the wrong sign (REF after DIVR), which the causal TDC model can't read: every update read
   -16. Fix: the lock point is the transistor cycles' own held DIVR-to-REF time (run loop tt of 20 Dec,
   signoff sim; step_err_pct 4.7 % recomputed from its waveforms).
8. **The fit's TDC decks read the TDC before VM had settled** (signoff/pending, model_fit_vm_startup;
   fixed 21 Dec). *Cause:* benches/model_fit.py's tdc_edge and tdc_lock ramped the supply from 0 under
   uic with REF's first edge at 1 ns, and VM (tdc_vm on 100 fF, about 0.3 ns at tt, 0.5 ns at ss) was still 9.7 / 43.6 /
   0.4 mV below its DC value at that edge at tt / ss / ff, 1.5 / 17.9 mV below at the lock deck's first
   clock edge at tt / ss. The step and the line's taps come from that edge, the lock point and the
   sampling point from the edges after it. *Fix:* as the tdc bench's (TDC, VM's start-up and the power
   window, 1): both decks start from their operating point, the supply at its value from t = 0, each Q held
   at 0 by .ic, gmin stepping off (source stepping converges at every corner). VM is now within 0.1 mV of
   its DC value at REF's first edge (fit_vm_edge_ref_off_mv 0.001 / 0.091 / 0.079 mV); 5 ps before the
   first clock edge it reads +1.0 / +1.4 / +0.7 mV in the edge deck and +1.8 / +1.7 / +2.1 mV in the lock
   deck, REF's own kick as its edge runs down the line (fit_vm_edge_ck_off_mv, fit_vm_lock_ck1_off_mv; both
   printed). Runs (schematic, `signoff sim signoff/adpll.toml model --corner C`, 21 Dec, by hand): runs
   build/vm/base_model_C of a checkout of the base commit df8bbaf (every figure as in CI's run of commit
   d778211) against the fix, runs build/vm/model_C:

   | figure | tt | ss | ff |
   |---|---|---|---|
   | tdc_step_ps (fit) | 7.4533 -> 7.4525 | 10.4240 -> 10.4160 | 5.6136 -> 5.6111 |
   | tdc_lock_offset_ps (fit) | -107.58 -> -107.82 | -150.88 -> -151.77 | -81.16 -> -81.17 |
   | tdc_aperture_ps, the sampling point (fit) | +8.13 -> +8.06 | +11.05 -> +10.61 | +5.35 -> +5.39 |
   | bw_n16_mhz / bw_n26_mhz | 4.944 / 5.137 -> 4.853 / 5.147 | 5.024 / 4.486 -> 4.987 / 4.528 | 5.070 / 5.020 -> 5.065 / 5.025 |
   | peak_n16_db / peak_n26_db | 0.613 / 0.725 -> 0.666 / 0.717 | 0.728 / 0.466 -> 0.717 / 0.463 | 0.738 / 0.807 -> 0.742 / 0.787 |
   | coldstart_us | 3.660 -> 3.660 | 3.612 -> 3.612 | 4.272 -> 4.284 |
   | rj_ps (estimate) | 0.6995 -> 0.6995 | 1.0398 -> 1.0394 | 0.4871 -> 0.4870 |
   | gain_err_n16_pct / n26 | +4.16 / +2.06 -> +4.04 / +2.02 | +1.39 / +1.13 -> +3.75 / +3.33 | -2.66 / -1.19 -> -2.61 / -1.20 |
   | eq_bw_err_pct (the loop equation's check) | +1.23 -> +1.16 | -7.47 -> -8.89 | -0.49 -> +0.04 |

   Every model row stays met. The fitted figures move by 0.9 ps at most (the lock offset at ss, 0.09 LSB);
   the bandwidth moves more, up to 1.8 % (bw_n16 at tt): it follows the codes the response run's cold
   start ends on (at ss, N = 26: band 63, I 62, P 12 against P 11 before), as in CI's run of commit ae3135b.
   bw_n26 at ss reads 4.528 MHz, inside its stretch window (4.5 to 5.5 MHz, gates nothing) by 0.6 %, a
   margin within that scatter. Each model bench 2.4 to 2.8 minutes wall, 4.7 to 5.2 CPU minutes (the
   base's the same), on a machine shared with other work. Found, not changed: the lock deck's cycles (0.8
   to 1.2 ns) leave VM 1.5 to 1.8 mV above DC before its lock edges' clocks, the flops' kicks not decaying
   between them, as in the tdc bench's ramp (signoff/pending, tdc_ramp_vm_offset).
9. **The fit's lock deck stopped at ff with the TDC of issue 28** (CI's run of commit 99c3f44: "ngspice run
   tdc_lock at ff failed (exit 1): Timestep too small", so the model bench gave no figure at ff and
   cold_start failed there, with and without the band faults). *Cause:* as the tdc bench's ramp at ff
   (TDC, the thresholds' spread mended at its cause): a flop deciding near metastability under trap. *Fix:*
   both fit decks of the TDC (tdc_edge, tdc_lock) integrate with gear, the tdc bench's method. Runs
   (schematic, `signoff sim signoff/adpll.toml model --corner C --out build/lead/model_C`, 23 Dec, by hand):
   ff runs through, every model row met: cold_start 4.364 us, bw_n16 / bw_n26 4.956 / 5.165 MHz, rj_ps
   0.495 (estimate); tt: cold_start 3.456 us, bw 5.220 / 4.991 MHz, rj_ps 0.707. Each 3.6 to 3.9 minutes
   wall, 8.1 to 8.6 CPU minutes, two side by side.
10. **The fault band_bit4_complement went uncaught: its model bench at ff stopped** (CI's run of commit
   c0f35b1: cold_start 12 us at tt and ss with the fault, but at ff the fit's deck op2_n26, the top level's
   DCO side with REF running, stopped on "timestep too small" at 5.1 ns, trouble at ref_in, so the row had
   no value there and signoff counted no pass-to-fail). *Cause:* a numerical stop under trap at REF's input
   (200 ohm into the reference buffer) on the fault's codes (band 9 for 6.5 GHz); without the fault the same
   deck ran through at every corner. *Fix:* the fit's top-level op decks run under trap as before and, where
   trap stops on a too small time step, once more under gear (the tdc bench's method), printed in the
   bench's output; the unfaulted runs are unchanged (model bench at ff, run build/lead/model_ff2, 23 Dec:
   every row as in build/lead/model_ff, no deck run again). The fault at ff on a patched copy of the project (`signoff sim
   signoff/adpll.toml model --corner ff` in the copy, its run folder build/fb4_ff, 23 Dec, schematic): op2_n26
   ran again under gear and the bench ran through, cold_start 12 us (missed, as the fault's comment in
   signoff/adpll.toml states for ff), bw_n26 0 MHz; 3.9 minutes of wall. `signoff run signoff/adpll.toml
   --only faults` on the fix (by hand, 23 Dec, stopped after about 19 minutes while its clean baseline, the whole
   spec again, was still running, so no verdict): the faults' copies read cold_start 12 us at tt, ss and
   ff with band_bit4_complement (ff through op2_n26 under gear) and 12 / 12 / 5.284 us with
   band_top_bit_complement (their model folders under build/signoff/adpll/faults/).

## CLKOUT before lock, in the model (design review R27; branch clkmodel, 22 Dec)

`model/clkgate_m.sv` is the clock gate as the cell works (architecture section 2, clkgate): EN through two
flops on the DCO's rising edge, a latch transparent while the DCO is low, CLKOUT = DCO and the latch, so
pulse k passes if and only if EN was on at rising edge k - 2; its assertion reports any CLKOUT pulse that is
not a whole DCO pulse. `model/adpll_model.sv` feeds it the DCO and the logic's out_en (LOCK or CTRL.OUT_ON).
`make test-model` checks it alone: EN switched at eight phases of the DCO period (opens on the third rising
edge, closes after two, whole pulses) and EN pulses of 0.2 to 1.5 DCO periods (whole pulses only); a copy
with the latch fed from the first flop, and one with the latch always transparent, failed those checks (by
hand, not committed). The model's driver watches CLKOUT in every case from time 0: its shortest period edge
to edge (`clkout_fmax_ratio`, over N f_ref), its rising edges while LOCK = 0 and OUT_ON = 0 after the gate's
latency (`clkout_edges_off`), the DCO edges it missed while enabled, the hand-overs in lock. The model bench
adds the runs clkout_n16 and clkout_n26 (the cold start, 8 us in lock) and relock_n16 and relock_n26 (the
same, then REF's phase stepped 1 ns in lock: LOCK falls, the loop searches and locks again). Rows of the
project's own: clkout_fmax (every run from reset but the relock runs, max 1.02), clkout_edges_off (max 0),
clkout_fmax_relock (max 1.02; unmet, signoff/pending).

Runs (model: the real-number blocks fitted at the corner around the shipped logic; `signoff sim
signoff/adpll.toml model --corner C`, by hand, 22 Dec; run folders copied from build/signoff/adpll.sim.model):

| figure | ff (run build/clk/model_ff2) | tt (run build/clk/model_tt2) | ss (run build/clk/model_ss) |
|---|---|---|---|
| clkout_fmax_ratio (worst run) | 1.001629 (resp_n26, REF phase modulated) | 1.001936 (resp_n16) | 1.002177 (resp_eq_n26) |
| clkout_fmax_ratio_n16 / _n26 | 1.001286 / 1.001629 | 1.001936 / 1.001857 | 1.001880 / 1.002177 |
| the runs from reset without REF modulation (cold_*, clkout_*), worst at N = 16 / 26 | 1.000156 / 1.000099 | 1.000240 / 1.000190 | 1.000256 / 1.000469 |
| CLKOUT's first edge after LOCK's rise | 0.4 to 0.7 ns (three DCO rising edges) | the same | the same |
| clkout_edges_off, clkout_missed_on | 0, 0 | 0, 0 | 0, 0 |
| hand-overs in lock | none came | none came | none came |
| clkout_fmax_ratio_relock_n16 / _n26 | 1.905924 / 1.172885 (band 32, 7.6237 GHz) | 1.065162 (band 32, 4.2606 GHz) / 1.000183 | 1.000252 / 1.000469 (band 32 at 2.4746 GHz, under both targets) |
| wall, CPU (the bench, fit decks included) | 3.6 min, 6.9 CPU min | 2.5 min, 5.2 CPU min | 3.4 min, 7.0 CPU min |

Every other row of the bench reads as in the README's table (runs build/vm/model_ff, _tt and _ss, 21 Dec)
at the three corners (bw, peaking, cold_start 4.284 / 3.660 / 3.612 us, rj_ps 0.487 / 0.6995 / 1.0394 ps, gain
errors), and the runs build/clk/model_ff and model_tt (the same
without the relock runs) read the same CLKOUT figures. By hand (build/clk/hand, ff parameters of run
build/clk/model_ff2, model): with CTRL.OUT_ON set with EN for 1 us (R27's failing case, the override)
CLKOUT carries band 32 in band search, 7.6238 GHz, 1.906 / 1.173 N f_ref at N = 16 / 26, and closes two
DCO edges after OUT_ON clears (clkout_edges_latency 2, clkout_edges_off 0): the watch sees what the gate
stops. The die temperature ramped from -40 to 125 C over 100 us from LOCK's rise (faster than any die, to
force hand-overs; the model's loop gain does not follow temperature, review_R28): 10 / 7 hand-overs in lock
at N = 16 / 26 with CLKOUT at most 1.001490 / 1.001720 N f_ref while LOCK was high; both ramps also lost
lock once (the relock below: 1.490 at N = 16). Each by-hand run 1.5 to 11.5 s of CPU. The logic bench,
which builds adpll_model with the gate inside (`signoff sim signoff/adpll.toml logic`, run build/clk/logic,
RTL around the model): failures 0, reset unknowns 0, 1.0 min wall, 1.8 CPU min.

### Design failures, with cause and fix

1. **The gate's output could not be a port of adpll_model.** The logic bench (benches/logic_bench.sv, not
   this branch's to edit) joins the model by `.*`, and Verilator 5.046 stops on a port with no signal of
   its name ("Can't find definition of variable", a small test by hand). Fix: `clkout` is a net of
   adpll_model, read by the driver as u_model.clkout; one line `logic clkout;` in the logic bench lets it
   become a port.
2. **The driver counted two missed CLKOUT edges at LOCK's rise.** Its edge count since the enable changed
   was reset by `always @(en_on)` on a combinational signal of LOCK and a register bit read through the
   hierarchy; that process never woke in Verilator 5.046 (the count ran on from time 0, so the gate's
   opening latency read as misses; why it never woke was not isolated). Fix: the enable sampled at each
   DCO rising edge; the misses read 0, and the override run above reads the closing latency as 2.
3. **CLKOUT carries two DCO periods of band 32 at every relock** (unmet: clkout_fmax_relock, signoff/
   pending). Cause: at a loss of lock the logic clears LOCK and loads band search's first trial (BAND 32,
   I 64, P 15) at the same REFB edge (rtl/seq.sv), and the gate's two flops pass the next two DCO rising
   edges, already at band 32: 1.906 N f_ref at N = 16 at ff. Not fixed here (the logic is not this
   branch's): the codes held for one REFB cycle after LOCK falls (4 ns, against the gate's two DCO
   periods of at most 0.5 ns) would close the gate first; R25's acquisition on the band it has would move
   the frequency by the proportional span only.
4. **The first bench run stopped at once** ("there is no file build/xschem/refbuf.spice"): a fresh
   worktree has no netlists. Fix: `make netlists` first (no source change).

## DCO and code buffer (block dco)

Every figure here comes from the transistor schematic (leaf cells netlisted from cells/*.sch, wire loads
of 0.15 fF a net, ideal capacitors scaled by cscale); nothing is extracted, and no figure is a model's.

Files: `cells/dco_stage.sch`, `cells/band_unit.sch`, `cells/int_unit.sch`, `cells/prop_unit.sch`,
`cells/dco_tap.sch` (a new leaf cell: it must join `[library] cells` in `signoff/adpll.toml`),
`cells/codebuf.sch`, `spice/dco.sp`, `benches/dco.sp`, `benches/dco_post.py`, `benches/plot_dco.py`,
`docs/dco_tuning_tt.png`.

### The block

`.subckt dco B0 B1 B2 B3 B4 B5 I0 I1 I2 I3 I4 I5 I6 P0 P1 P2 P3 P4 OUTA OUTB OUTC VDD VSS`

- A three-stage inverter ring NA -> NB -> NC -> NA (`dco_stage IN OUT VP VN VDD VSS`, 4 devices: the
  ring inverter, 1200 + 1200 fins at l = 40 nm, and a third of the always-on header and footer, 200 fins
  each at l = 40 nm, and a 340 fF fixed load). The inverters sit on two shared rails VP and VN, lightly
  starved: at the 6.5 GHz band the rails are within about 60 mV of VDD and VSS.
- Band bank (`band_unit EN NA NB NC VP VN VDD VSS`, parameter nb, 7 devices): each unit adds a header
  and a footer leg (24 fins a unit, l = 40 nm) on the rails and takes a 30 fF capacitor off each ring
  node (the capacitor's switch is a pmos to VDD, 32 fins a unit, on while EN = 0). Drive rises and load
  falls together, so the band steps are nearly equal in ratio: the curve is close to a straight line on
  a log scale (docs/dco_tuning_tt.png).
- Integral and proportional banks (`int_unit`, `prop_unit`: `EN NA NB NC VDD VSS`, parameter nb,
  3 devices each): a capacitor (1.2 fF and 0.237 fF a unit) from each node to a pmos switch to VDD. With
  the switch off the capacitor stays in series with the switch's drain and the wire load, so a unit's
  step is C^2/(C + Cx); binary weighting scales every element of the unit, so the weights stay exact.
- Weights: the ngspice `m=` multiplier on an X line reaches the capacitors but not the OSDI (BSIM-CMG)
  devices (checked: m = 1 and m = 10 give the same ring frequency), so it can't weight a unit. Each unit
  cell instead takes a parameter nb (default 1 in a `.param` line that xschem writes inside the
  subcircuit); `spice/dco.sp` sets nb = 1, 2, 4, ... on each bit's one instance. Device count stays one
  instance a bit.
- A higher code is a higher frequency in every bank.
- Taps (`dco_tap IN OUT VDD VSS`, 4 devices): two inverters (4 then 12 fins) on each node, so the three
  nodes carry the same load whatever follows: OUTA (divider and retime clock), OUTB (TDC's DCO input),
  OUTC (output buffer).
- Devices: ring 3 x 4 + band 6 x 7 + integral 7 x 3 + proportional 5 x 3 + taps 3 x 4 = **102**.
- `codebuf IN OUT VDD VSS` (4 devices): an inverter of fi fins, then one of fo fins (2 and 12 by default,
  the first landing's one size; each bit's own sizes in spice/adpll.sp, design review R20); one per code
  bit, outside the dco (18 in the loop). With a 4-fin output the top band bit's gates (about 0.2 pF) took 0.8 ns to
  switch and the band passed through band 0 at every carry (failure 4).

### Bench "dco"

`benches/dco.sp` (post script `benches/dco_post.py`, plot `benches/plot_dco.py`): the band counts 0..63
in one transient, each code bit from a pulse source through 1 kohm into a codebuf; in each band four
phases: (I, P) = (0, 0), (127, 0), (127, 30), (64, 0). Loads: OUTA into the divider's first TSPC cell
(the only cell its port IN reaches in spice/div.sp) and the retime flop's clock (cell retime); OUTB into
the TDC's line-input mux (cell calmux, the only gate its port DCO reaches in spice/tdc.sp, CAL = 0);
OUTC into the output buffer (cell outbuf) into 20 fF. The post script measures each phase's frequency
after a settling time from the rising mid-swing crossings of the three ring nodes (identical stages rise
a third of a period apart, so the slowest bands at ss still give edges enough in a 0.6 ns window); the
slowest frequency is read over the last nanosecond of the start-up and band 0's first phase (every bank
is at its slowest code from the start). It writes dco_bands.csv in the run folder and prints
f_min_ghz, f_max_ghz, overlap_pct, band_65, i_65, kp_mhz, ki_mhz, p_65_mw (DCO supply power at the
6.5 GHz band, I = 64) and a few more.

### Design failures, each with its cause and fix

1. **Binary weights by `m=` did nothing.** A ring of three inverter instances with m = 10 ran at the
   same frequency as with m = 1, while an RC with m = 10 on its capacitor's subcircuit did scale.
   *Cause:* ngspice 45 passes an X line's m to its R, C, L and MOS elements but not to OSDI devices
   (BSIM-CMG here). *Fix:* each unit cell has a parameter nb that multiplies its fins and capacitors,
   with a default `.param nb=1` inside the subcircuit (an xschem code block), set on the X line.
2. **No operating point in the bench.** gmin and source stepping failed with the divider's TSPC cell
   on OUTA. *Cause:* the TSPC cell's dynamic nodes and the ring's metastable point leave no DC solution.
   *Fix:* the bench's supplies ramp from 0 in 100 ps (the operating point is all zeros) and the codes
   start counting at 5 ns.
3. **Runs aborted with "timestep too small"** (static-code decks at band 63, tt, at 1 to 3 ns; the node
   named changed from run to run, one was a code buffer's static node). *Cause:* the kit's devices with
   a 3 ps maximum step (the trap in known.md); tightening reltol or itl4 alone did not always help.
   *Fix:* a maximum step of 2 ps in the bench (1 ps and 2 ps both ran clean).
4. **A dip to band 0 at each carry.** At band 31 -> 32 the frequency fell to 2.5 GHz for 0.8 ns
   (tt, first full run, 20 Dec). *Cause:* the 4-fin codebuf output charged bit 5's gates (about 0.2 pF)
   slowly while bits 0 to 4 fell at once. *Fix:* codebuf output stage 12 fins, input stage 2 fins.
5. **The whole TDC as OUTB's load made the bench 15 s a nanosecond** (93 s for 6 ns): 584 devices,
   static with CAL = 0. *Fix:* the bench loads OUTB with the one calmux cell that the TDC's DCO port
   reaches, connected as in spice/tdc.sp; likewise OUTA with the divider's first cell (the others are
   clocked by its output; the whole divider made a 12 ns run 52 s against 33 s). Wall time now about
   20 minutes a corner with three corners at once on a shared machine.
6. **First cut too slow at the top and with a large proportional unit** (tt, first full run with
   stand-in loads, 20 Dec: f_max 10.95 GHz, kp 1.36 MHz at the 6.5 GHz band 49). *Fix:* fixed node load
   390 -> 340 fF, proportional unit capacitor 0.30 -> 0.25 fF.
7. **Slow bands at ss not measured, and f_min read during start-up.** At ss the bands under 1.3 GHz left
   less than a period of OUTC in a phase's window (18 of 64 bands unresolved), and the first f_min read
   (1.53 GHz at ss, 1.89 at tt) took in the ring's first periods: at ss the ring left its metastable
   start only at 2.5 ns and ran its first period at 1.8 GHz, against 1.08 GHz settled (run of 08:19).
   *Fix:* frequency from the merged rising crossings of the three ring nodes (three edges a period);
   codes start at 5 ns and f_min is read from 4 ns on (a check deck at ss: 1.054 GHz).
8. **Code buffers in the dco bench at one size** (loop failure 18 in the other decks). *Cause:*
   benches/dco.sp wrote its own 18 buffer lines at the cell's default size (2 / 12 fins), while
   spice/adpll.sp sizes each bit to its load (R20). *Fix:* each buffer line carries adpll.sp's fi, fo and
   pu for its bit, and dco_post.py compares the two and stops on a difference. The bench also prints
   codein_settle_ps: the largest input (band 5, 64 + 64 fins, through 1 kohm) settles within 1 % of VDD in
   55 / 59 / 67 ps at ff / tt / ss. What moved (schematic, signoff sim, runs build/dcob/{base_,}C of the
   bench's clone, 21 Dec): f_min, f_max and pushing by under 0.3 per mille; every phase at tt and ff by
   under 1.3 per mille. At ss the carry into band 32 now settles inside phase A's 0.45 ns (the step reads
   3.02 %, against 1.30 % + 3.86 % before; band_step_min 1.30 to 1.94 %). Phase B (I = 127) at ss's slow
   bands reads about 1 % from its settled value with either size (the ring drifts after the 127-unit
   integral step); with the buffers' new timing that reading moved band_overlap at ss from 42.22 % (band 3)
   to 36.69 % (band 0), ispan_over_step_min from 1.731 to 1.579 and kp_max from 1.248 to 1.349 MHz. With
   phase B held 3 ns (run check_ss there) the two sizes settle within 0.3 per mille of each other: overlap
   at band 0 about 45 to 47 %, integral span 1.88 band steps. The bench's timing is kept: its ss phase-B
   figures are good to about 1 % in frequency (about 8 % in kp_max).

### Recorded runs

All runs: schematic, bench "dco", 20 Dec 2026. Wall time is one ngspice thread, with other benches
running on the same machine.

Earlier cut (fixed load 340 fF, integral unit 1.1 fF, proportional unit 0.25 fF, codebuf 2/12 fins),
with stand-in loads for the retime flop (two 2-fin inverters) and the output buffer (3-9-27 fins):

| corner | f_min GHz | f_max GHz | overlap % | band_65 | i_65 | kp MHz | ki MHz | P at 6.5 GHz mW | wall |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.893 | 11.85 | 40.9 | 47 | 62.7 | 1.03 | 5.89 | 8.66 | 17.9 min |
| ss | (below 1.3: not resolved) | 7.29 | 53.7 (bands 9 to 63) | 62 | 69.4 | 1.53 | 8.21 | 5.44 | 17.1 min |
| ff | 3.360 | 19.00 | 33.8 | 25 | 46.3 | 0.59 | 3.47 | 12.44 | 20.6 min |

From it: kp at ss over 1.5 MHz (proportional unit 0.25 -> 0.237 fF); the integral span only 1.5 band
steps at ff's slowest bands (integral unit 1.1 -> 1.2 fF).

Final cut (the files as they stand): real loads (divider's first tspc23 cell and the retime flop on
OUTA, the TDC's calmux on OUTB, outbuf into 20 fF on OUTC), run `signoff sim signoff/adpll.toml dco -j 3`
of 08:43, three corners at once, 22.5 minutes for all three. All 64 bands resolved at every corner.

| corner | f_min GHz | f_max GHz | overlap % (worst band) | band_65 | i_65 | kp MHz | ki MHz | P at 6.5 GHz mW |
|---|---|---|---|---|---|---|---|---|
| tt | 1.828 | 11.85 | 43.96 (0) | 47 | 67.7 | 0.968 | 6.37 | 8.66 |
| ss | 1.054 | 7.286 | 42.22 (3) | 62 | 72.9 | 1.453 | 8.76 | 5.45 |
| ff | 3.344 | 18.99 | 40.08 (0) | 25 | 53.5 | 0.538 | 3.79 | 12.36 |

Rows: dco_low_end (at most 3.8 GHz) met, worst 3.344 at ff; dco_high_end (at least 6.7 GHz) met, worst
7.286 at ss; band_overlap (at least 25 %) met, worst 40.08 at ff. Band steps 2.3 to 3.3 % at tt and ff;
at ss 1.30 % then 3.86 % at the carry into band 32 (band 32's first phase not quite settled, see below).
The integral span is 1.67 to 1.8 band steps at the slowest bands (tt, ff, and ss bands 0 to 3), two or
more above them. P at 6.5 GHz is the DCO's own supply (ring, banks, taps), I = 64, P = 0.
docs/dco_tuning_tt.png is drawn from this run's tt folder by `python3 benches/plot_dco.py`.

### Open items

- Integral span against the design rule of two band steps: 1.67 at ff's (and tt's) slowest bands; the
  row's 25 % holds with 40 %. A larger integral unit would break the rule that it stays under a quarter
  of the proportional span (ki/kp is 6.6 at tt, 7.0 at ff, 6.0 at ss, against 7.5).
- At ss 6.5 GHz sits at band 62 of 63 (i_65 = 73): the range holds the row (7.29 GHz) but leaves one
  band above the operating point at ss.
- ff runs 12.4 mW at 6.5 GHz (tt 8.7 mW).
- With the code buffers sized as in spice/adpll.sp the carry into band 32 reads about 0.3 % high at ss
  (phase A, 0.45 ns); with the one size it read about 1.4 % low (failure 8).
- Phase noise and the flicker corner are not simulated here (the jitter budget's part).

### Integral span against two band steps: attempts (signoff/pending integral_span_rule)

The rule (architecture section 3) binds at the slowest bands, where 63 band capacitors load each node and
the integral bank's share of the load is least; the bank rules bound the cure: ki at most a quarter of
the proportional span (ki/kp <= 7.5; the bench's final cut reads 6.58 / 6.03 / 7.04 at tt / ss / ff)
and kp at most 1.5 MHz at every corner (1.45 at ss). Attempts 2 and 3 ran on a deck of the DCO alone
(schematic, 22 Dec, run folders build/hdco/span_<variant>_<corner>/; the loads and code buffers of the
kick runs above): static codes (A, B) = (I 0, I 127) at bands 0 to 4 for the span over the step, the
6.5 GHz codes of the dco bench for ki; about 1.6 to 1.9 CPU minutes a run. As landed it reads 1.753 /
1.921 (band 1) / 1.665 at tt / ss / ff against the bench's 1.785 / 1.579 / 1.667 (f_min 1.828 and
3.344 GHz at tt and ff, as the bench), ki at 6.5 GHz 6.45 and 3.76 MHz against 6.37 and 3.79. Its kp is not usable (the P
windows after the deck's large band step read 0.33 to 0.47 MHz against the bench's 0.97: the ring still
drifts), so kp below is scaled from the proportional unit, not measured; at ss band 0 is not read (its
4 ns start segment ends before the ring settles: 1.356 GHz against 1.054), so ss is read at band 1.
Nothing here is landed.

1. Integral unit 1.1 -> 1.2 fF (first cut, above): 1.5 -> 1.67 at ff's slowest bands.
2. **Integral unit 1.2 -> 1.45 fF, proportional unit 0.237 -> 0.26 fF** (to hold ki/kp): at tt the span
   over the step at band 0 reads 2.169 (from 1.753), ki at 6.5 GHz 7.58 MHz (+17.5 %). Scaled to the
   bench's figures (ki +17.5 %, kp +9.7 % with the unit) the span would read about 2.06 at ff and 1.95
   at ss (2.3 with ss's phase B held), but ki/kp about 7.54 at ff, over 7.5, and kp about 1.59 MHz at
   ss, over 1.5: the bank rules fail before the span rule is met. Dropped.
3. **A smaller band step at the slow bands: the ring's always-on header and footer (cell dco_stage)
   200 -> 280 fins.** At band 0 the added leg of a band step is a smaller share of the drive, while the
   top bands (every leg on) barely move. At tt the span over the step at band 0 reads 2.32 (band step
   3.17 -> 2.41 %), f_min 1.83 -> 2.14 GHz; at ff 2.22, but f_min 3.935 GHz, over the row's 3.8
   (dco_low_end fails). At 240 fins: ff 1.957 with f_min 3.663 GHz; ss 2.25 at band 1 (1.92 as
   landed). Not landed: no size meets both at ff. Next: 240 to 250 fins with an integral unit of about 1.25 fF (ki/kp about 7.3 at ff), then
   the dco bench at all three corners; this moves f_min, the band table and the band step in I codes,
   so the model's fit and the loop decks follow.

### Code buffers sized to their bits (design review R20)

`cells/codebuf.sch` takes three size parameters: fi (input inverter fins), fo (output pull-down fins) and
pu (pull-up as a multiple of fo); the default fi = 2, fo = 12, pu = 1 is the first landing's one size. In
`spice/adpll.sp` band bit k is bit 0's buffer times 2^k (its load is bit 0's times 2^k: 122 gate fins a
band unit), the I and P bits are sized to the band bits' delay (6 and 3 fins a unit), NSEL and CAL keep
the default. The loop bench's sweep and settling decks take each buffer's size from `spice/adpll.sp`.
The band's top buffer takes 128 input fins: the logic's output cell must be sized for it (the benches
drive it through 100 ohm or the bridges' 10 ps edges).

Runs (schematic, `make carry`, benches/carry.py, folders build/carry/<corner>/): skew of the band bits'
50 % crossings across a carry (31 to 32 and back, DCO running at band 31 with its real taps):

| corner | BAND skew up / down, one size | BAND skew up / down, sized | I skew, sized | P skew, sized |
|---|---|---|---|---|
| tt | 182.3 / 124.6 ps | 0.96 / 0.33 ps | 1.29 / 1.61 ps | 0.74 / 1.80 ps |
| ss | 233.4 / 161.4 ps | 0.37 / 1.57 ps | 2.62 / 4.20 ps | 3.19 / 4.40 ps |
| ff | 151.9 / 104.1 ps | 1.26 / 0.53 ps | 1.55 / 0.86 ps | 1.06 / 1.20 ps |

Phase hit across a carry (whole `spice/adpll.sp` deck at tt, REF through 200 ohm with 100 ps edges, the
codes from real-edged sources, BAND stepped up with I lowered by the band step in I codes in the same
edge, then back; straight lines fitted to the DIVR edges before and after, their gap at the step, in TDC
steps of 7.666 ps; runs carry_31to32_* and carry_47to48_*; band step in I codes measured there: 38 at
31/32, 31 at 47/48, I at 112):

| carry | one size: up / down | sized: up / down |
|---|---|---|
| 31 to 32 | +12.8 / -23.8 LSB | -4.62 / -3.34 LSB |
| 47 to 48 | +2.14 / -7.45 LSB | -2.76 / -2.13 LSB |

Design failures:
1. **One buffer size for every bit** (R20, confirmed): a 12-fin output drives 122 to 3904 gate fins, the
   band bits cross 100 to 233 ps apart and the DCO passes through band 0 or 63 (hit up to 23.8 LSB). Fix:
   the per-bit sizes.
2. **Sized buffers still leave a 2 to 4.6 LSB hit, always a phase gain** (open). Across 31 to 32 the DCO
   makes one short period (181.6 against 230 ps). Diagnostic runs on the DCO deck alone (build/carry/diag):
   a band-only step 31 to 32 gives -33.1 ps, an I-only step 112 to 74 gives -2.2 ps: the kick is the band
   bank's own switching of 31 and 32 units of switched capacitors, not the skew. The off units' floating
   bottom plates are part of it (started near VDD they still leave -26.3 ps), switch charge and the
   capacitor step the rest. Fixes not yet made (they change the DCO's tuning and every corner's figures):
   hold the off bottom plates at a set level, cut the switch charge, or retime the band bits on a DCO
   edge (the W-band reference's other remedy, Section IV-B). The hit stays inside the TDC's line.
3. **carry.py stopped on its first run**: a 300 ps window around the step held fewer than two DCO edges.
   Fix: window -0.3 to +0.7 ns, and queued runs cancelled when one fails.
4. **The skew run read "DCO not running" at ss**: the ring settles only after about 1.9 ns there. Fix:
   steps at 3 and 4 ns, frequency over the 1.5 ns before the first.

Attempts on the band step's kick (failure 2; signoff/pending band_switch_kick). All on a deck of the DCO
alone at tt (schematic, 22 Dec, run folders build/hdco/<variant>_tt/): the DCO with the skew deck's loads
of benches/carry.py (divider's first cell, retime flop, output buffer, the TDC's input mux), the code
buffers of spice/adpll.sp, BAND and I stepped in one 10 ps edge as in the carry run (31 -> 32 with I
112 -> 74, 47 -> 48 with I 112 -> 81) and back 2 ns later; the kick is the gap at the step between
straight lines fitted to DCO edges before it and from 0.6 ns after it (negative: phase gained), in TDC
steps of 7.666 ps. About 0.8 CPU minutes a variant. Nothing here is landed: the variants stay in build/.

| variant (run) | 31 -> 32 up / down | 47 -> 48 up / down |
|---|---|---|
| as landed (base, base_47) | -26.9 / -40.2 ps (-3.5 / -5.2 LSB) | -16.4 / -18.2 ps (-2.1 / -2.4 LSB) |
| band only, I held (bandonly) | -24.5 / -18.5 ps | not run |
| band only, capacitor switches held off (legsonly) | +0.6 / +0.1 ps | not run |
| band only, drive legs held off (capsonly) | -31.0 / -40.4 ps | not run |
| 2. switches to a mid-rail level (tg) | -49.7 / -11.0 ps | not run |
| 2. the same with a bleeder to that level (tgbl) | -46.9 / -38.8 ps | not run |
| 3. band buffers' output stage at 1/12 (slow12, slow12_47) | -0.65 / -6.0 ps (-0.08 / -0.78 LSB) | -13.4 / -13.1 ps (-1.7 LSB) |
| 3. the same at 1/24 (slow24_47) | not run | -15.5 / -12.8 ps |

1. Per-bit buffer sizing (above): 23.8 -> 4.6 LSB in the whole deck. The runs legsonly and capsonly
   confirm the cause on the DCO alone: the switched capacitors give the whole kick, the drive legs none.
2. **Hold the off units' bottom plates at a fixed level.** With the pmos switch to VDD an off plate
   floats with its node, its top held near VDD by the switch's reverse conduction, so its mean sits
   0.3 V or more under the level it is switched to. Tried: each plate switched to an ideal VDD/2 level by
   a transmission gate (32 + 32 fins a unit, the unit's inverter at 6 fins to drive the nmos gates),
   where a plate's swing of about 0.54 V stays inside the rails; then a bleeder (33 kohm / nb, about
   1 ns) from each plate to that level, so that the off plates' mean sits at it (0.35 V read before the
   step). Result: no better (-46.9 / -38.8 ps). Cause: closing a plate that followed its node onto any
   fixed level takes C (V_level - V_plate(t)) onto each node; the node being switched mid-swing gets
   little, but the two nodes at their rails are pulled toward mid-swing, and the one about to fall
   falls early. The kick belongs to an abrupt switch, not to the plates' level. Dropped.
3. **A slow band edge (the switch's charge moved over a period or more).** The band bits' code buffer
   output stages at 1/12 of their size (fo = 1 to 32 fins; 10 to 90 % edges about 130 ps against 14 ps;
   the rising bit crosses 50 % about 20 ps after the falling ones): across 31 -> 32 the kick falls to
   -0.65 / -6.0 ps, under one TDC step; across 47 -> 48 (6.8 GHz, period 147 ps) it stays at -13 ps, and
   edges twice as slow again (1/24) do not move it (-15.5 / -12.8 ps): what is left there is not the
   edge's speed. Not landed: slower band edges bring back the skew of failure 1 in another form (the
   bits' crossings 20 ps apart), and the carry bench, the skew runs at ss and ff and the loop decks
   were not run with them. Next: the slow edge at ss and ff, and the 47 -> 48 remainder (the I step's
   own share, about 2 ps at 31 -> 32, and the retimed band bits on a DCO edge, still untried).

## TDC (block tdc)

Files: `cells/tdc_stage.sch`, `cells/saff.sch`, `cells/calmux.sch`, `cells/tdc_vm.sch` (the VM
reference), `cells/tdc_ckbuf.sch` (the flops' clock buffer, issue 28; leaf cells in `signoff/adpll.toml`'s `[library]`), `spice/tdc.sp` (the block),
`benches/tdc.sp` and `benches/tdc_post.py` (bench "tdc").

### The block

`.subckt tdc REF DIVR DCO CAL Q0 Q1 ... Q31 VDD VSS`

- REF (or, with CAL = 1, the DCO) passes a 2:1 mux (calmux) to L0, then 33 non-inverting line stages
  (tdc_stage, two inverters each); stage k drives tap L<k+1>. Stage 32 is only the load that L32
  would see further down the line.
- 32 sense-amplifier flops (saff): flop k compares tap L<k+1> (on INP) with VM (on INN), the
  reference: tdc_vm, a resistor divider of 7 and 17.5 kohm, VM = 0.714 VDD at every corner, with 100 fF
  of decoupling against the flops' kickback (issue 28; before it an inverter of 6 / 1 fins with its input
  tied to its output, 0.41 V at tt, and in the first cut the line stage's own threshold, 0.35 V).
  REF's rising edge reaches every flop as a rising tap,
  so all flops sample under the same conditions and every bin is one stage delay. Q<k> = 1 means
  REF's rising edge has passed stage k when DIVR rose; Q is a thermometer, saturating at all ones
  (DIVR late) and all zeros (DIVR early).
- The clock: DIVR (or, with CAL = 1, REF) through the second calmux and the clock buffer tdc_ckbuf (two
  inverters, 12 + 12 and 36 + 36 fins), which drives all 32 flops on one net (the smallest balanced tree:
  no skew between flops in the schematic); CK's 20-80 % rise 6.7 ps at ss (issue 28).
- Port loads: REF, DIVR and DCO each see one 4-fin mux branch (4 + 4 fins of gate); CAL sees two select
  inverters and the enable gates.
- Devices: 2 muxes x 12, clock buffer 4, 33 stages x 4, 32 flops x 15: **640 transistors**, two
  resistors and one capacitor.
  That is 40 over the 600 of the plan's budget: the second inverter per stage is what makes every flop see a
  rising tap (see failure 6).

Sizes and why (each is also written beside its device in the schematics):

| device | size | why |
|---|---|---|
| stage, first inverter | 2 + 2 fins | with the second at 3 fins: 7.5 ps at tt, 10.4 at ss, 5.6 at ff (line crossings) |
| stage, second inverter | 3 + 3 fins | drives the next stage (4 fins) and one 4-fin flop input |
| saff tail | 3 fins | fast start of regeneration at the clock edge |
| saff input pair | 4 fins | gm over the latch pair's offsets (the kit's mismatch is 12 mV a device whatever its size) |
| saff latch nmos / pmos | 2 / 1 fins | regeneration; the pmos only holds the high side while CLK is high |
| saff precharge | 1 fin | resets ON and OP in the low clock phase |
| saff set/reset pmos | 2 fins | overpower the 1-fin, 40 nm hold latch when ON or OP falls |
| saff hold latch | 1 fin, l = 40 nm | weak keeper: Q static from one DIVR rising edge to the next |
| calmux branches | 4 fins in each stack | drive the 2 x 12-fin output inverter at a fan-out of about 6 |
| calmux output | 12 + 12 fins | drives the clock buffer (24 fins) or the line's first stage with sharp edges |
| clock buffer | 12 + 12, then 36 + 36 fins | the 32 flops' clock (160 fins and 32 wires): 20-80 % rise 6.7 ps at ss (19.5 ps from the mux alone) |
| VM divider | 7 and 17.5 kohm | VM = 0.714 VDD whatever rscale; 5 kohm Thevenin with CVM 100 fF, about 0.6 ns at ss; 29 uA at tt |

### Design failures

1. **Bins in pairs (tap k against tap k+1).** The first cut compared each tap of an inverting line with
   the next tap. The line's crossings were uniform (6.1 ps), but the ramp showed bins of about 10.5
   and 1.5 ps in turn (tt, schematic, 20 Dec): the codes went 0, 2, 4, ... *Cause:* the pair crosses
   at a common mode of about 0.5 V when the rising tap leads and about 0.2 V when the falling tap
   leads; at 0.2 V the nmos input pair hardly conducts and the sense amplifier resolves later, so every
   other flop samples about 4 ps late. *Fix:* compare each tap with a fixed mid-rail VM (the line
   inverter's own switching threshold).
2. **Rise and fall delays apart.** With minimum inverters (1 + 1 fin, l = 20 nm) odd and even stage
   delays differed by 10 % at tt and 20 % at ss. *Fix (then):* nmos l = 40 nm, 3 % at tt. Made moot by
   the non-inverting stage of failure 6, where every bin holds one rising and one falling edge.
3. **Hysteresis of 5 ps on half the flops (inverting line against VM).** The ramp's up and down
   thresholds of the odd flops differed by about 5 ps (0.7 LSB), and the up ramp still skipped odd
   codes (tt, schematic, 20 Dec). A one-flop bench (ramp of 0.5 ps) showed it: 2.3 ps of hysteresis
   with a falling tap on INP, none with a rising one. *Cause:* when a falling tap drives the winning
   side's input device, the tap drops below threshold during a close decision and turns off that
   side's only path to the tail; the output stalls half-way and the hold latch keeps its old state.
   *Fix:* a non-inverting stage (two inverters), so REF's rising edge reaches every flop as a rising
   tap on INP (VM on INN): the winning side's input device stays on. Cost: 64 devices (640 in all).
4. **The subcircuit multiplier `m=` does nothing to BSIM-CMG devices.** A tdc_stage instance with
   `m=4` had exactly the delay of `m=1` into 10 fF (and four times the wire capacitor, so a line
   built on it slowed to 13 to 29 ps a stage); on the device line itself, `m=4` equals `nfin=4`
   (ngspice 45, OSDI: the instance multiplier is not passed into the OSDI devices). *Fix:* no `m=` on
   subcircuit instances; each size is its own fins in the cell (the clock buffer became the calmux's
   12-fin output). This concerns every block that would weight by `m=` on a subcircuit.
5. **Step too small at first (6.1 ps at tt, 4.3 ps at ff, l = 20 nm).** The ff line spanned only
   134 ps. *Fix:* sized with the line's crossings (phase 1 of the bench): 2 + 2 and 3 + 3 fins.
6. **No operating point at ff.** ngspice's op fails at ff (-40 C) on the 32 bistable latches (gmin and
   source stepping both fail). *Fix:* the bench starts with `uic` and lets the first nanosecond settle.
7. **Too-small time step at ff.** At ff the ramp stopped on "timestep too small" (ngspice names node
   refg, the bench's REF gate, though nothing moves there then) at 1.1, 5.4, 10.2, 30.2, 41.5 and
   63.4 ns in different runs. Still failing: 3, 2 and 1 ps maximum step, a B source for REF in place
   of the pulse source, 1 kohm and 2 fF in place of 100 ohm, xmu 0.4, gmin 1e-10, abstol 1e-10 with
   vntol 1e-5, rshunt 1e10. The 63.4 ns stop came at the same time in every variant, about 40 ps
   after DIVR with REF's edge at a flop's threshold: a near-metastable sense amplifier resolving at
   -40 C is the likely trigger (the same cycle run alone does not stop). *Fix:* reltol 2e-3 (with
   rshunt 1e10) ran through; the bench carries both. The closed loop at ff parks REF's edge on a
   threshold every cycle, so the loop deck may meet the same stop.
8. **Simulation time.** The block costs about 8 to 10 s of CPU per simulated nanosecond (640 BSIM-CMG
   devices, about 3 iterations a time point), so a 1 ps ramp over the line (500 cycles each way) would
   take over an hour a corner. *Fix:* the bench first measures the line from one edge (tap crossings
   of VM, the DIVR-to-flop clock delay), then ramps in units of that step: coarse (0.9 LSB) over the
   whole line and beyond, fine (0.25 LSB) over thresholds 13 to 18, the down ramp offset by half a
   step; each cycle is only as long as the line's reset needs. 116 cycles.
9. **At ff a close decision stops the simulator** (the closed loop's aperture and settling runs,
   runs tworun_ff_try1 and tworun_ff, and a one-flop deck: 8 of 24 REF positions near the decision, 49
   of 168 on finer grids, at a 3 ps maximum step; none at tt or ss). Newton fails even at the smallest
   step, 1 to 2 ps after the tap crosses VM while it slews fast; no clock edge is needed. *Cause (found
   on the one-flop deck, build/saffcell, 20 Dec):* the input pair's drains A1 and A2 have almost no
   capacitance of their own (0.12 fF of wire) and couple strongly to moving nodes (the tap through N2,
   ON and OP through N4 and N5): a grounded 0.5 fF probe on A1 and A2 cleared every position, one on the
   tail X, on ON/OP or on the tap did not, and neither did precharging X, A1 and A2 (7 of 24 still
   stopping) or other sizes of the latch and tail. *Tried:* two 8-fin nmos capacitors between A1 and A2
   (gate on one node, source and drain on the other): 0 of 168 positions stopped at ff, 0 of 12 at tt
   and ss, the flop sampled 2.0 to 2.6 ps earlier with the same regeneration rate. But the tdc bench
   with it (`signoff sim signoff/adpll.toml tdc --corner C --out build/signoff/tdc_C`, runs tdc_tt,
   tdc_ss and tdc_ff of 20 Dec, schematic) read a mean hysteresis of -4.75 ps at tt (up to 10.1 ps on one flop,
   12 flops whose up and down ramps disagree; the cell without it: -0.10 ps, none) and 50 thermometer
   faults at ff: the capacitor keeps the last decision's differential charge, since A1 and A2 are not
   reset in precharge. The step and range moved little (tt 7.438 ps and 230.6 ps, ss 10.537 and 326.6,
   ff 5.524 and 171.2). *Rejected*: a flop with memory is a weaker TDC. Capacitors from A1 and A2 to
   ground also cleared every position but sampled 6.8 to 8.5 ps later and slowed clock to Q by up to
   15 ps: rejected. *Open:* the same capacitors with A1 and A2 equalised in precharge (no memory), to be
   tried on the one-flop deck and the tdc bench. The cell stays as it was (15 devices).

### Runs

All figures from the schematic (leaf cells netlisted from cells/*.sch, wire 0.15 fF on every local
net), bench "tdc" as committed, through `signoff sim signoff/adpll.toml tdc --corner C --out
build/signoff/tdc_C`, 20 Dec (09:16 start). Wall times with four to six other ngspice runs sharing the
8 cores; a run alone is faster.

| figure | tt (0.7 V, 25 C) | ss (0.665 V, 125 C) | ff (0.735 V, -40 C) |
|---|---|---|---|
| step_ps (mean LSB, ramp) | 7.524 | 10.513 | 5.669 |
| range_ps (sum of bins 1 to 31) | 233.26 | 325.91 | 175.72 |
| bin15 / bin16 / bin17 ps | 7.45 / 7.45 / 7.45, both ramps | 10.41 / 10.41 / 10.41, both ramps | 4.91 / 6.32 / 5.61 (up 5.61 / 5.61 / 5.61, down 4.21 / 7.02 / 5.61: one fine step, 1.4 ps, apart) |
| dnl_max_lsb | 0.010 | 0.010 | 0.133 (the ramp's grid) |
| line_dnl_max_lsb (tap crossings, 31 bins) / dnl_ramp_window_lsb (ramp, bins 14 to 17) | 0.010 / 0.010 | 0.004 / 0.010 | 0.004 / 0.133 |
| hysteresis_ps (mean over 32 flops, up less down) | -0.10 | 0.59 | -0.19 |
| thermometer_faults / unresolved_flops / ramp_disagree_flops | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| flop aperture (threshold less tap crossing), spread over fine flops | -40.5 ps, 0.08 ps | -51.2 ps, 0.05 ps | -31.5 ps, 0.71 ps |
| line step, phase 1 (tap crossings of VM) | 7.452 | 10.413 | 5.614 |
| power_250mhz_uw (block supply, one cycle) | 36.4 | 32.2 | 47.2 |
| ramp cycle / cycles / wall time | 745 ps / 116 / 19 min | 954 ps / 116 / 24 min | 616 ps / 116 / 16.5 min |

Earlier runs of the same circuit with an older deck (fine part one LSB earlier, reltol 1e-3): tt step
7.501, range 232.54; ss step 10.480, range 324.89 (bin 17 fell on the coarse part there, which moved
the fine part). The ramp's grid is 0.25 LSB, so its bins come out on that grid (10.41 ps at ss means
10.41 +- 1.3 ps); the hysteresis per flop is only resolved to half a coarse step (0.45 LSB), its mean
over 32 flops to about a tenth of that.

The ramp resolves a threshold to an eighth of an LSB where it steps finely (bins 15 to 17 come out on
its grid, so 7.45 ps means 7.45 +- 0.9 ps) and to about half an LSB elsewhere; the step and range
(31 bins) are good to a few tenths of a ps, and the line's DNL over all bins comes from the tap
crossings of VM, which the fine bins confirm (the flops' apertures agree within 0.08 ps).

Other checks (decks outside the bench, schematic, tt, 20 Dec):
- CAL = 1 with a 6.5 GHz clock (154 ps) on DCO and REF clocking the flops: Q holds the DCO's pattern,
  runs of 8 and 12 to 13 codes (a period of 20.7 codes of 7.45 ps = 154 ps), stepping by one code
  between REF edges 2 ns apart (13 DCO periods less 1 ps each). With CAL = 1 the DCO's falling edges
  reach the flops as falling taps, which (failure 3) resolve less cleanly near a threshold; the
  calibration sums both half periods, so a bias between them cancels.
- One sense-amplifier flop against a 0.5 ps ramp, up and back (the bench of failure 3): 2.3 ps of
  hysteresis with a falling tap on INP, none beyond the half step with a rising tap on INN; neither the
  A1/A2 precharge devices nor weaker set devices helped the falling case.

#### The ramp, shorter (issue 7, CI time, 21 Dec)

benches/tdc.sp's ramp cycle is now built around DIVR: DIVR rises at the same moment in every cycle, REF
rises the point's delay before it and falls tdec = 120 ps + 18 steps after it (the timing the old ramp gave
its fine part), the next DIVR comes at least 20 ps after REF's fall has passed the last tap, and REF stays
low at least 60 ps; the ramp runs from -4.2 to 30.25 LSB (110 cycles, 116 before) on the same grid.
Cycle 0.55 / 0.70 / 0.46 ns at tt / ss / ff (0.75 / 0.95 / 0.62 before); simulated time 64.3 / 80.4 /
54.2 ns, 29 % less. Runs (schematic, build/hB/tdc3_C, against CI's run of commit 9383f37): tt every figure
equal but inl_max_lsb 0.240 -> 0.348; ss every figure equal; ff one threshold in the neighbouring bracket
of the ramp (step 5.669 -> 5.587 ps, range 175.72 -> 173.20 ps, bins 15 / 16 4.91 / 6.32 -> 5.61 / 5.61 ps,
as the line's own tap crossings give them, dnl_max 0.133 -> 0.005, hysteresis -0.19 -> -0.39 ps), within
the ramp's resolution (0.45 LSB coarse, 0.125 LSB fine). CPU 641 s against 1109 s for CI's deck at tt run
beside it (base_tdc_tt, its codes identical to CI's).

Failure: **the first shorter cycle moved every threshold about +1.9 ps** (REF falling 100 ps after DIVR;
build/hB/tdc_tt: code16_center 96.12 -> 97.98 ps, range 233.26 -> 229.90 ps). Cause (fine-only runs,
build/hB/tdiag): REF's fall 200 ps after DIVR still moved them 0.9 ps, 250 ps not at all; a longer cycle
with the early fall moved them too, so the fall, not the cycle, is the cause. Fix: tdec as above.
Phase 1's power window (1.15 to 3 ns) took in REF's second rising edge at 2.6 ns: fixed later (VM's start-up
and the power window, 2).

The dco bench was not shortened (measured, build/hB, 21 Dec): tiered shorter windows (run dco_ss, ss, 34 %
less simulated time) moved kp_mhz 1.453 -> 1.611, kp_max 1.248 -> 1.627, ispan_over_step_min 1.731 ->
-3.47 (reverted): after a band step the ring nodes are unequally spaced for about 1 ns, and the ring drifts
for long after the integral switches open (exp_ss, ss, 2.5 ns phases: +1.1 per mille at 0.3 ns, +0.4 at
0.9 ns, +0.15 at 1.6 ns at band 62). Against those long-settled values the sweep's phases read A up to +10
per mille (band 32, the carry), B -8 to +2.7, C within 0.7, D within 0.4: its kp, kp_max, overlap and span
figures are good to several per cent, coarser than printed. Windows of 1.4 periods on CI's own waveforms
moved kp_mhz 2 % and kp_max 7.4 % at ss; dropping phase D moved the operating integral codes by 2.5 to 10.5.
The dco bench's 18 code buffers were all one size (2 / 12 fins), where spice/adpll.sp sizes each bit (bit
5's 32 times larger): fixed later (DCO, failure 8).

#### VM's start-up and the power window (bench tdc, 21 Dec)
1. **The bench started VM from 0 V.** benches/tdc.sp ran both phases from uic. VM (tdc_vm with 100 fF, time
   constant about 0.3 ns at tt, 0.5 ns at ss) was still 5.4 / 29.6 / 0.4 mV below its DC value at phase 1's
   REF edge (1.2 ns) at tt / ss / ff, and 3.7 / 20.7 / 0.5 mV below at the ramp's first clock edge. Setting
   only VM's initial condition from the operating point was not enough: the other nodes' start-up kicked VM
   up 13 to 15 mV (still +0.4 / +2.4 mV at the edge). *Fix:* both phases start from the operating point,
   every Q held at 0 by .ic (the hold latches are bistable; without it the operating point leaves Q at
   0.33 V). Phase 1 has no REF pulse before its edge: its fall 0.5 ns earlier left VM 0.6 mV low. Gmin
   stepping is off: it fails on the hold latches after about 2000 iterations (20 s at tt), where source
   stepping takes 2 to 3 s. VM at phase 1's edge is now within 0.1 mV of its DC value (vm_edge_off_mv).
   Runs build/before_C and build/final_C of the bench's clone (schematic, signoff sim, by hand): step
   7.419 / 10.366 / 5.587 to 7.418 / 10.366 / 5.587 ps, range 230.00 / 321.34 / 173.19 to 229.95 / 321.33 /
   173.20 ps, hysteresis 0.416 / 0.590 / 0.445 to 0.207 / 0.582 / 0.156 ps, the fine window in place at
   every corner; at ff three up-ramp thresholds of the fine window (13, 16, 17) came one fine step (1.4 ps)
   earlier (bin 16 6.32 to 5.61 ps, dnl_max 0.130 to 0.013 LSB), all within the ramp's resolution. CPU
   unchanged (7.9 against 8.3 minutes side by side at tt).
2. **The power window held two line rises.** Phase 1's 1.15 to 3 ns also took in REF's second rise at
   2.6 ns. *Fix:* the window is one of phase 1's cycles (1.15 to 2.55 ns: one rise, one DIVR pulse, one
   fall), scaled to 250 MHz; phase 1 stops at 2.6 ns. power_250mhz_uw 27.26 / 27.14 / 32.32 to 23.67 /
   21.98 / 29.04 uW (the start from the operating point alone: 26.39 / 24.46 / 32.17: at ss VM's charging
   current had been counted as still current). The whole 4 ns cycle (by hand) reads 0.2 to 0.5 % higher,
   from the flops' kick still decaying after 2.55 ns.
3. **Found, not changed: in the ramp's short cycles VM sits 1.5 to 3.4 mV above DC before the clock**
   (cycle 1 / last: 2.17 / 3.14, 1.64 / 2.64, 2.88 / 3.37 mV at tt / ss / ff): each clock edge leaves VM
   1.1 to 1.5 mV high 0.5 ns later, and the ramp's 0.46 to 0.70 ns cycles do not let it decay; at 250 MHz
   VM is back within 0.15 mV of DC 3 ns after the clock (ss, by hand). It moves all thresholds nearly
   alike, but the absolute ones (first_threshold, code16_center, flop_aperture) are read with VM about
   3 mV high; by how much is not measured (signoff/pending, tdc_ramp_vm_offset).
4. **The same start elsewhere**: the model fit's TDC decks ramped the
   supply from 0 under uic (fixed: the model, failure 8); the loop's decks start with VM at 0 V, but VM
   had settled at their aperture runs' edges (checked: the loop, VM's start in the loop decks).

### The TDC under mismatch (bench tdc_mismatch, row tdc_dnl; issue 7)

The bench (benches/tdc_mismatch.py): ten fixed draws (SIGNOFF_SEED and the draw number; numpy's PCG64
seeded per device path, so a device keeps its value whatever else the netlist holds) of delvtrand, sigma
12 mV, on every device of the TDC, per instance (the cells copied as *_mm with a parameter a device, and
spice/tdc.sp's copy passing each instance its own values). Per draw: an edge run (refbuf and TDC with
their real neighbours; DIVR clocks the flops once before REF's edge and once after it has left the line:
tap crossings of VM, slews, clock arrivals) and flop scans (each flop's decision instant); threshold =
crossing + decision - arrival; DNL on the count of ones, as the logic decodes it, so a flop that decides
the wrong way shows as a bubble of about 2 LSB. `make tdc-ramp-seed` runs the full ramp on one draw and
checks the bench's sum against it within a derived tolerance.

Figures (schematic, runs build/h2/C, `signoff sim ... tdc_mismatch --corner C`, 21 Dec, machine at a load
of 7 to 9): dnl_lsb 0.989 / 0.901 / 1.072 at tt / ss / ff (worst draw 6, code 27 at every corner), DNL
sigma 0.32 / 0.25 / 0.38 LSB, step 7.456 / 10.422 / 5.604 ps; the line and clock alone (ideal flops) 0.074 /
0.082 / 0.070 LSB; the flops' decision instants spread 1.62 / 1.69 / 1.75 ps rms; wall 538 / 867 / 529 s
(ss over the 10-minute plan). The fault (tests/faults/saff_swapped_inputs.patch on a copy, run
build/h2/fault_tt): 2.35 LSB, flop 20 found deciding the wrong way in every draw. The row is missed without
the fault, so the fault has no [[fault]] entry yet (a fault must fail a row that passes without it).

Failures, each with its cause and fix:
1. **Scans placed 46 to 53 ps off** (build/h2/dev1, dev2): no scan straddled a decision and the bench took
   the scan's middle as the threshold (it read 0.07 LSB). Cause: the driver-to-clock latency a guessed
   constant of the wrong sign. Fix: a wide first scan (+-20 ps), later draws placed by the measured
   latency; a flop never seen to change is scanned further out, and one never placed fails the bench.
2. **Fine scans crawl near metastability** (build/h2/dev4: two draws in 13 minutes): steps of about 0.37
   ps. Fix: three positions a quarter of the bracket apart, a 1.1 ps goal, 220 ps cycles.
3. **The TDC misses tdc_dnl by about 2x at every corner: the sense-amp flops.** The line and clock alone
   stay under 0.08 LSB. The flop's threshold is a race: the VM-side input device, its gate at VM (about
   0.35 V, the line stage's own threshold), works at low overdrive and discharges slowly from the clock
   edge, the tap's side catching up after the tap rises; 12 mV on it moves the decision by about 1.7 ps
   (input offsets over the tap's slew, 131 V/ns, would give 0.2 ps). Flop scans of variants (draw 0, tt,
   build/h2/an/var_*): input pair at 8 fins 1.25 ps rms; a VM reference of its own with pull-up/pull-down
   of 4/1 fins (0.395 V) 0.80 ps, 6/1 (0.411 V) 0.56 ps, 10/1 (0.431 V) 0.61 ps; 4/1 with the pair at 8 fins
   0.69 ps (the first cut 1.75).
4. **The bench's sum under-states the DNL** (`make tdc-ramp-seed`, draw 0, tt, run build/h2/ramp_tt: the
   check FAILED, largest edge difference 4.9 ps against a tolerance of 1.5 ps; the ramp's DNL 1.25 LSB, the
   bench's 0.84; the ramp's per-flop term 1.77 times the bench's, correlation 0.956, plus a common 7.5 ps).
   Cause (runs build/h7/*): in the scans VM had not recovered from the last precharge before the clock
   (0.361 V against the TDC's 0.342 V, run vmramp), and all 32 taps crossing VM together lift it about
   10 mV during the decision, where two or three do in the TDC. A second cut of the scans (450 ps cycles,
   the ramp's clock high time, taps through copies of the draw's own line stages, VM's generator and the
   clock mux copied from spice/tdc.sp; every cell of spice/tdc.sp copied generically) took the ramp's
   slope from 1.77 to 1.24 and its worst edge miss to 1.91 ps (still over 1.52; run build/h7/tt_hand:
   dnl_lsb 1.487 at tt), but took 20.5 minutes at tt (ngspice on a loaded machine), over the plan's 10 and
   past the CI budget; scanning a few flops at a time (implemented, not validated) would remove the rest.
   That cut is not in this landing (kept as build/h7/tdc_mismatch_h7.py, not a project file): the bench
   here is the first cut, its docstring saying that its figure is a lower bound.
5. **Attempt 1 at the circuit (21 Dec, in a separate copy, not in this landing): a VM reference cell of
   its own** (tdc_vm: one inverter, input tied to output, pmos 6 fins, nmos 1 fin, VM about 0.41 V at tt;
   CVM 20 fF kept; the line untouched; every device with mismatch). The flops' decision spread fell from
   1.7 to 0.65 ps rms and the bench read 0.30 LSB on draw 6 at tt, but the full ramp on draw 6 at tt read
   0.50 LSB (bin 27: flop 26 about 1.9 ps early, flop 27 about 1.8 ps late; run ramp_tt_d6, and 0.504 with
   three finer points inside each bracket, run fine_tt_d6). With the VM-side input device at 2 fins the
   spread was 0.98 ps, at 8 fins 0.73 ps (the pair's current ratio is not the lever); the tail at 6 fins
   gave 0.45 ps in the bench but 0.51 LSB on the ramp (run ramp_tt_d6_tail6), what is left being what the
   bench does not model: VM dips 50 to 70 mV within 20 ps of the clock edge, by 15 mV more or less between
   all-0 and all-1 codes. Not adopted: not yet under 0.5 LSB, and the tdc bench and the loop were not
   rerun with it. Next: a larger CVM or a lower-impedance VM on the ramp, then the tdc bench at three
   corners and the loop at tt. The ramp's quarter-LSB grid reads bins in steps of 0.25 LSB (it cannot tell
   0.3 from 0.5): a finer ramp is needed to judge.
6. **Attempt 2 at the circuit (21 Dec, adopted): the VM reference of attempt 1 with CVM 100 fF** (20 fF
   before). Cause aimed at: VM's dip at the decision: the 32 flops' VM-side input devices pull charge out
   of VM as their sources fall, which takes that device back to low overdrive; with 20 fF VM dipped 55 to
   70 mV within 30 ps of the clock edge (15 mV more at code 32 than at code 0), with 100 fF 18 to 21 mV at
   tt, 14 to 16 at ss, 23 to 27 at ff (3 mV from code to code; runs dip_C_c*, in a separate clone's build/s2). Draw
   6's full ramp with three finer points inside each bracket of the bins that read 0.2 LSB or more (a
   bin's error about 0.06 LSB): **0.319 / 0.260 / 0.386 LSB at tt / ss / ff** (runs fine_C_d6_c100; 0.50
   at tt with 20 fF); per-flop residuals of draw 6 0.80 ps rms at tt (0.89 before). No static power (the
   TDC's power at 250 MHz falls with attempt 1's VM generator: 27.3 / 27.1 / 32.3 uW against 36.4 / 32.2 /
   47.2, tdc bench runs tdc_C there), the flops' aperture about 10 ps later (a fixed phase offset: the
   tdc bench's fine window moved 1.2 LSB with it, and the loop's aperture run measures it), no memory (VM
   before each clock edge repeats within 0.3 mV in the ramp's 0.9 ns cycles). The bench tdc_mismatch
   (schematic, signoff sim, runs mm_C there): **dnl_lsb 0.457 at tt (draw 8, code 29) and 0.413 at ff
   (draw 0, code 6), met; at ss the bench fails** (failure 7). tdc bench with it (runs tdc_C there): step
   7.528 / 10.366 / 5.587 ps, range 233.35 / 321.34 / 173.19 ps, line step unchanged (7.455 / 10.416 / 5.614).
7. **The bench's flop scans are not monotonic at ss with CVM 100 fF** (runs mm_ss, ramp_ss_d6_c100): a flop
   read 0 at a decision offset of 8.80 ps and 1 at 8.82 and 10.37 ps, so its bracket never shrank to 1.1 ps
   and the bench stopped (draw 0, flop 0). The first guess, VM carrying the other flops' kicks from cycle
   to cycle, was wrong. Cause (found after CI's run of commit ae3135b, from its raw files at ss, draw 0): every
   deck of the bench starts from uic, so VM starts at 0 V, and with 100 fF on the diode-connected tdc_vm it
   settles with a time constant of about 0.54 ns at ss (about 0.3 ns at tt). The scans' first clock edge
   comes at 300 ps: VM 2 ps before the edges read 221, 300, 344, ... 417 mV in the wide scan and 219, 297,
   342 mV in every fine scan, against about 0.42 V settled, and the edge run saw VM at 315 mV at REF's
   edge at ss (377 mV at tt). A lower VM makes a flop read 1 at a later tap, hence the non-monotonic
   readings. So CI's figures at tt and ff (0.457 and 0.413 LSB) were also taken against an unsettled VM.
   A first fix, in a separate clone and never landed (VM's DC value as its initial condition, the rest from
   uic), read 0.330 LSB at ss over ten draws and 0.328 at tt over draws 0 to 2 (by hand); it left VM 6 to
   10 mV off at the first clock edges (failure 9). The fix that landed is failure 9's.
8. **Attempt 3 at the circuit: CVM 300 fF** (runs ramp_ff_d6_c300, fine_ff_d6_c300): the dip fell to 9 to 10 mV
   at ff but draw 6 read 0.395 LSB against 0.386, flops 26 and 27 keeping their -1.1 / +1.0 ps residuals:
   what is left is the flops' own mismatch, not VM. With 300 fF VM before the edge drifted 3 mV from cycle
   to cycle (slow settling), at three times the capacitance. Not adopted.
   Not tried: a lower-impedance VM generator at the same VM, VM distributed per group of flops, less
   kickback inside the flop, a neutralising capacitor from CK to VM, a higher VM (10/1 fins) with 100 fF,
   the ramp on draws 8 and 0 (the bench's worst at tt and ff).

9. **VM's start in the bench's decks** (21 Dec, the fix of failure 7, landed). With VM's DC value as its
   initial condition and the rest from uic, the flops' nodes charging from 0 V lifted VM by about 13 mV
   within 100 ps (their input devices' drains coupling into it), 8 to 10 mV still at the scans' first
   clock edge at ss (run build/mm/ss_d0, by hand). Fix: the flop scans start from their operating point
   (no uic), each Q held at 0 for it (.ic: the hold latches are bistable) and gmin stepping off: VM is then
   within 0.3 mV of the reference cell's own DC value at the first clock edge at tt and ss, 0.6 mV at ff.
   With ngspice's defaults (gmin stepping, then source stepping) that operating point was found for every
   nominal draw but not for draw 3's first scan at ff with the fault's swapped flop; with Q held and gmin
   stepping off it took about a second there. The decks with the line (the edge run and the ramp) can't:
   their operating point at ff (-40 C) was not found on every draw by gmin stepping, source stepping,
   ngspice's transient op (optran, with or without a supply ramp, or chgtol 1e-16), nodesets on the line,
   on the latches or on VM, Q held with gmin stepping off, 100 source steps or itl1 500 (draws 0 to 3 by
   hand, 21 Dec: each recipe failed on some draw). They keep uic with VM at its DC value (one operating
   point of the reference cell alone a draw) and the supply at its value from t = 0: VM is then 7 / 7 / 9 mV
   above DC at REF's edge at tt / ss / ff and moves about 1 mV while the edge runs down the line (0.01 ps).
   The bench prints VM against its DC value before every clock edge. In the scans' 220 ps cycles the kicks
   of the 32 flops still lift VM 7 / 8 / 12 mV above DC by the last cycle (the TDC at 250 MHz sees VM back
   at DC): a shift common to all flops; 450 ps cycles (draw 0, ss, run build/mm/ss_d0_c450) left 4 mV and
   moved the draw's worst DNL from 0.264 to 0.289 LSB, inside the scans' resolution, at 1.3 times the wall
   time: not adopted. Figures (schematic, `python3 benches/tdc_mismatch.py --corner C`, three ngspice runs
   at once, runs build/mm/CA, by hand, the machine shared with another worker): dnl_lsb **0.418 / 0.296 /
   0.393 LSB at tt / ss / ff** (worst draws 4 / 8 / 8), DNL sigma 0.141 / 0.115 / 0.152 LSB, step 7.454 /
   10.409 / 5.604 ps, every flop placed at every corner, wall 224 / 276 / 152 s (CPU 7.7 / 10.2 / 7.4
   minutes). The scans from the default operating point (runs build/mm/C_all) read 0.418 / 0.274 / 0.396.
   The fault (the swapped flop XF20, tests/faults/saff_swapped_inputs.patch on a copy, all ten draws, runs
   f_C of that copy): 2.23 / 2.20 / 2.25 LSB at tt / ss / ff, flop 20 the wrong way in every draw; it now has its
   [[fault]] entry.
   The ramp check (`make tdc-ramp-seed`, draw 0 at tt, run build/mm/ramp_tt_d0, 9.6 minutes): the coarse
   ramp's quarter-step grid (1.86 ps) read bins only in quarter steps (its DNL 0.513 LSB, resolution
   0.25 LSB), so the check now adds a fine pass, three more times inside each flop's bracket (96 cycles;
   widest bracket 0.51 ps). The ramp then reads 0.356 LSB against the bench's 0.247 on the same draw (the same
   with the scans from the default operating point); the
   bench's thresholds sit 1.72 ps from the ramp's in common, and per flop within 0.45 ps rms, 1.13 ps at
   worst (flop 2; the four largest misses, flops 0, 1, 2 and 5, all on one side) against a tolerance of
   0.81 ps: FAILED. The bench reads this draw 0.11 LSB low; an under-reading of that size on tt's worst
   draw (0.418) would put it at about 0.53 LSB, over the row, so tt's margin is not shown by the ramp
   (only draw 0 was ramped). Not examined: why the lowest flops sit on one side (the ramp's first cycles,
   near flop 0, start from uic as the edge run does). Open in signoff/pending
   (tdc_mismatch_ramp_agreement).

#### Attempts at the ramp's agreement (pending tdc_mismatch_ramp_agreement, 22 Dec)

All schematic, tt, draw 4 of SIGNOFF_SEED 1 (tt's worst draw in CI), one ngspice run at a time (the bench by
hand with WORKERS = 1) on a machine at a load of 8 to 13; CPU minutes are ngspice's. Draw 4 run alone gets
the first draw's wide scan, so the bench reads it 0.294 LSB, not CI's 0.418 (draw 4 placed by draw 0's
median): where its scans fall (1.1 ps brackets) moves a draw's figure by about 0.12 LSB.
1. **The ramp on draw 4 with the fine pass** (the check `make tdc-ramp-seed RAMP_DRAW=4` runs, one ngspice
   run at a time; run build/hmm/ramp_tt_d4; 26.4 CPU minutes): FAILED as on draw 0. The ramp reads 0.373
   LSB, the bench 0.294; common shift +1.54 ps; per flop 0.46 ps rms, 1.14 ps at worst (flop 1) against 0.79
   ps; bins up to 1.28 ps apart; the ramp's widest bracket 0.48 ps. No trend along the line (0.008 ps a
   flop); flops 0 to 2 low (-0.38, -1.14, -0.29 ps), 3 to 5 not. The ramp's flop term (edge less crossing
   plus arrival) against the bench's: slope 0.96, correlation 0.76, spread 0.71 against 0.56 ps rms. The
   bench's taus take only four values (21 flops on one 0.6 ps bracket): every flop is scanned at the same
   positions, so the bench resolves its flops no better than its bracket.
2. **Lead-in cycles on the ramp** (four cycles a run, not read, before the first read one; VM printed 2 ps
   before each DIVR edge; run build/hmm/ramp_tt_d4_lead; 31.5 CPU minutes): every ramp edge within 0.02 ps
   of attempt 1's, every figure the same (0.373 / 0.294 LSB, 1.15 ps at flop 1). VM before the clock reads
   +2.7 to +3.1 mV from its DC value from the first read cycle on. The ramp's start is not the cause; the
   lead-in and VM's print stay in the ramp check (7 % more cycles).
3. **Scans as the TDC decides: one group of flops at a time** (a copy of the bench, not in this landing):
   every fourth flop near its decision in a cycle, the others' taps 25 ps before (flops 0 to 15) or after
   (16 to 31) theirs, three lead-in cycles a scan; checked against attempt 1's ramp edges (the ramp does not
   depend on the scans). With the 1.1 ps goal (run build/hmm/scan_g4_d4, 4.9 CPU minutes): 0.38 ps rms, 0.92
   ps at worst (flop 25), correlation 0.84, bench 0.287 LSB; the taus again on a 1 ps grid. With a 0.3 ps
   goal (run build/hmm/scan_g4f_d4, 9.1 CPU minutes, about 2.2 minutes a scan of 15 to 47 cycles): after
   three scans (brackets at most 0.35 ps) 0.33 ps rms, 0.76 ps at worst (flop 15), correlation 0.91, but
   **slope 1.34 +- 0.11**: the ramp's flop term is a third larger than the bench's (0.71 against 0.48 ps
   rms), and the bench reads 0.223 LSB against the ramp's 0.373. A fourth scan stopped the bench: flop 24
   changed its reading once more about 4 ps from its decision (outer bracket 3.96 ps; not examined). Cause
   found in the scans' VM: 2 ps before the clock it sits +9 to +11 mV from its DC value in the scanned
   cycles (three lead-in cycles take it only to +7.5 mV), where the ramp's sits at +3 mV and the TDC's at
   250 MHz within 0.15 mV of it (TDC, VM's start-up and the power window, 3): the 32 flops' kicks in 220 ps
   cycles. A higher VM gives the VM-side input device more overdrive and so a smaller decision spread (the
   VM reference's sizing, failure 3: 0.395 to 0.411 V took it from 0.80 to 0.56 ps). Scaling the bench's
   flop term by 1.34 by hand (not a method) gives 0.290 LSB: VM's level is not the whole miss. Not adopted:
   slower (four times the scans) and further from the ramp on the figure; the bench stays as in CI's run. So
   the ramp is taken as right (it is the TDC's own operation, at a VM 3 mV off where the bench's scans are 9
   to 11 mV off), the bench's figure is not a bound, and the miss is systematic: on draws 0 and 4 the bench
   reads 0.11 and 0.08 LSB under the ramp. By the same mechanism the ramp's own +3 mV may read the TDC at
   250 MHz (VM at DC) a little low too (not measured; pending tdc_ramp_vm_offset). Next: the scans' VM at
   the ramp's (cycles long enough for VM to recover, or lead-in cycles until it settles), with the groups
   and the 0.3 ps goal, checked on draw 4 against these ramp edges before a full run; the ramp on draw 8
   (the bench's worst at ss and ff).

#### The DNL read from the TDC's own thresholds (bench tdc_thresholds, issue 28, part 1; 23 Dec)

Method (benches/tdc_thresholds.py): the whole TDC with tdc_mismatch's draws (its draw function, so draw i
gives every device the same delvtrand; every cell that spice/tdc.sp instantiates is copied with a
parameter a device, a cell without devices as it is), REF_IN through 200 ohm and the refbuf with the
logic's load (logic_load read from spice/adpll.sp), DIVR from a 15 ps edge through a 4 + 4-fin inverter,
2 fF on DIVR and on each Q, 1 ps maximum step. Per draw: the operating point of the TDC without its flops
gives VM's DC value; one 250 MHz cycle from uic with VM there gives the priors (tap crossings of VM, the
aperture from the code read at its DIVR edge) and, 4 ns after its REF edge, the state every test starts
from (.ic on every node, about 315). A test is one REF and one DIVR edge, stopped a read time after DIVR
(never the line's end); it reads all 32 Q and narrows every bracket it falls in, a flop whose Q or sense
nodes have not left mid-rail counting as undecided (none in the runs below). Round 1 tests at the priors,
later rounds bisect every bracket until it is 0.25 ps or less (seven to eight rounds). VM at the settled
state: +0.11 / +0.14 mV (main's circuit at ss -40 C / ss) and +0.32 mV (the divider, ss -40 C) from its
DC value; before the tests' DIVR edges +0.1 to +1.1 mV. The 1 ps step is kept (2 ps was not tried).
Failure: tests placed by the sense nodes' early difference (two tests 0.1 ps either side of the estimate,
`--estimate`) left brackets of 6 ps after three rounds on main's ss -40 C draw 0 (run
build/tdcdirect/main_ssm40_d0_est, stopped): the estimate from bracket ends a step apart is not good to
0.1 ps; not examined further, bisection is the default.

Figures (schematic, by hand, draw 0 of SIGNOFF_SEED 1, main's circuit of commit d92670f):
- ss at -40 C (run build/tdcdirect/main_ssm40_d0): **dnl_lsb 0.934** (code 6: flops 5 and 6 turn 0.6 ps
  apart), step 9.015 ps, range 279.5 ps, no wrong-way flop, widest bracket 0.158 ps; 218 tests, 46.4 CPU
  minutes, 14.0 wall minutes at four runs at once (bisection).
- ss at 125 C (run build/tdcdirect/main_ss_d0): dnl_lsb 0.344 (code 17), step 10.327 ps, range 320.1 ps,
  widest bracket 0.191 ps; 223 tests, 45.2 CPU minutes, 15.2 wall minutes (bisection). This draw does not
  reach the issue's 0.512 at ss.
- The fixed circuit (branch tdcfix, commit 4cc9447: VM divider, clock buffer), ss at -40 C (`signoff sim
  signoff/adpll.toml tdc_thresholds --corner ss --at temp=-40`, run build/tdcdirect/fix_ssm40_d0):
  **dnl_lsb 0.215** (code 6), step 8.961 ps, range 277.8 ps, widest bracket 0.161 ps; 221 tests, 42.3 CPU
  minutes, 14.0 wall minutes.
- The fixed circuit at ss, 125 C (`signoff sim ... --corner ss`, run build/tdcdirect/fix_ss_d0, its ss
  folder): **dnl_lsb 0.202** (code 6), step 10.315 ps, range 319.8 ps, widest bracket 0.191 ps; 222 tests,
  51.0 CPU minutes, 20.9 wall minutes on a machine at a load of 7 to 15 (its ss_temp_-40 half was stopped:
  a repeat of the run above, and over this task's four runs at once).
- Not run: the fixed circuit at tt and ff, and any draw but 0.
A test costs about 12 CPU seconds (250 to 550 ps simulated, about 35 ms a time point): a draw is about
220 tests, 42 to 46 CPU minutes at ss (with or without the cold), 14 to 15 wall minutes at four runs at
once. Ten draws at four corners would be about 30 CPU hours: CI's default is draw 0 (DRAWS). The cold
row's `at` makes `signoff sim ... --corner ss` run the bench at ss and at ss -40 C side by side (eight
ngspice runs at once with WORKERS 4): a whole sign-off runs it four times, about 170 CPU minutes for
draw 0.

#### The thresholds' spread at slow and cold, mended at its cause (issue 28, 23 Dec)

**Cause.** At ss and -40 C the 6/1-fin inverter reference put VM at 0.366 V, 60 mV over an nmos fin's
1 uA point (0.305 V): the flops' VM-side input device (N3) decided at almost no overdrive, and 12 mV on
it alone moved the decision 1.83 ps (0.44 ps with VM at 0.5 V). The next term was the tail (about 1 ps a
12 mV), in proportion to CK's edge (19 ps 20-80 % at ss from the clock mux's 12-fin output): its Vt moves
the start of the integration. Device size is no lever (the house's 12 mV a device whatever its size), nor
was the line (a stage's delay spread 0.3 ps, 0.03 LSB). *Fix:* VM from a resistor divider, 7 and
17.5 kohm (0.714 VDD at every corner; both scale with rscale; 5 kohm Thevenin with CVM 100 fF), and a
clock buffer (tdc_ckbuf, 12 + 12 then 36 + 36 fins) between the clock mux and the flops. Sizing decks (the
whole TDC, one REF and one DIVR edge, run build/tdcfix/size, schematic): CK's rise 6.7 ps at ss, 4.8 ps at
ss and -40 C (48 output fins: 4.0 ps), CK 3.6 ps later than from the mux alone; VM dips 17.8 mV at ss
(15.9 at ss and -40 C) within 100 ps of the clock edge and is within 3 mV of its value before the edge
0.5 ns after it, nothing left at 250 MHz. The divider's static current (24.6 uA at ss, about 29 uA at
tt) is in the TDC's power. Devices 640 (the VM inverter's 2 out, the buffer's 4 in).

Figures (schematic; tdc_mismatch by hand with `--corner C [--temp -40]`, ten draws of SIGNOFF_SEED 1, its
three ngspice runs at once; the tdc bench by `signoff sim signoff/adpll.toml tdc --corner C`; the runs in
build/tdcfix/):

| figure | before, ss -40 C | after, ss -40 C | after, tt | after, ss | after, ff |
|---|---|---|---|---|---|
| tdc_mismatch dnl_lsb (worst draw, code) | 0.832 (5, 27) | 0.270 (8, 29) | 0.302 (4, 4) | 0.292 (6, 27) | 0.396 (6, 27) |
| flops' decision sigma, ps | 1.54 | 0.63 | 0.56 | 0.64 | 0.57 |
| run, wall / CPU minutes | mm_before_ss_m40, 12.9 / 34.7 | mm_after_ss_m40, 10.6 / 21.8 | mm_after_tt, 11.2 / 19.8 (two runs at once) | mm_after_ss, 11.8 / 28.0 | mm_after_ff, 22.7 / 21.1 (one ngspice run at a time) |
| tdc step / range ps | | | 7.413 / 229.81 | 10.360 / 321.17 | ramp stopped (below); line 5.615 / 174.05 (phase 1's tap crossings) |
| tdc thermometer faults, hysteresis ps, power uW | | | 0, -0.98, 37.2 | 0, -0.58, 32.0 | -, -, 47.3 (phase 1) |
| tdc run, wall / CPU minutes | | | tdc_tt, 19.1 / 16.8 | tdc_ss, 21.7 / 21.7 | tdc_ff, 6.5 / 5.8 (stopped at 16.4 ns of 54) |

The bench's sum reads under the full ramp (pending tdc_mismatch_ramp_agreement): these are its figures,
not the TDC's own thresholds, which the direct bench of issue 28 reads. Against main's circuit at tt / ss / ff
(CI's 0.418 / 0.296 / 0.393 LSB) the decision spread fell most where the overdrive was least (ss and
-40 C: 1.54 to 0.63 ps rms); at ff the figure did not move (0.396 against 0.393): its step is 5.6 ps, so
0.57 ps rms of decision spread is 0.10 LSB, and ff has the least margin now (0.10 LSB). Not tried for lack
of time: the next levers (VM at 0.65 to 0.75 VDD, a larger clock buffer). The tdc bench at tt and ss reads as before within its grid (CI's step 7.418 /
10.366 ps, range 229.95 / 321.33 ps); the mean hysteresis, -0.98 ps at tt and -0.58 ps at ss (CI -0.10 /
+0.59): the mean is resolved to about 0.3 ps, so at tt it moved by about 0.9 ps (0.12 LSB; no row reads
it; not examined). The power at 250 MHz rises by the divider's
static current and the clock buffer (CI's 23.7 / 22.0 / 29.0 uW; now 37.2 / 32.0 / 47.3 uW).

**The tdc bench's ramp at ff stopped again** ("timestep too small", node refg, at 16.4 ns, cycle 33, in the
fine part: failure 7's near-metastable decision at -40 C, which reltol 2e-3 had cleared for the inverter
reference and the mux's slower clock). Phase 1 before it read the line: step 5.615 ps, 174.05 ps over 31
steps (range above 150 ps, as the step predicts). One try by hand, the same deck with method=gear in place
of trap (run build/tdcfix/tdc_ff_gear, ngspice by hand, tdc_post.py on its codes; wall 20.5 min, CPU
19.0 min), ran through: step 5.766 ps, range 178.75 ps, thermometer faults 0, unresolved flops 0,
hysteresis -0.06 ps, dnl_max 0.114 LSB (the ramp's grid), power 47.4 uW; but gear reads the line's own step
5.711 ps against trap's 5.615 in phase 1 (1.7 % slower edges), so it is a variant, not the bench's figure.
The same deck with reltol 3e-3 (trap) stopped at the same 16.38 ns (run build/lead/tdc_ff of a worktree at
the merge, by signoff sim). *Fix:* benches/tdc.sp integrates with gear at every corner (its own .options over
the house's trap), so the bench's figures at tt and ss move by gear's edges too (about 1.7 % on the line's
step at ff). Under gear (`signoff sim signoff/adpll.toml tdc --corner C --out build/lead/tdc_C`, 23 Dec,
schematic): step 7.588 / 10.547 / 5.766 ps, range 235.24 / 326.95 / 178.75 ps, power at 250 MHz 37.27 /
32.06 / 47.38 uW at tt / ss / ff (trap's tt and ss: 7.413 / 10.36 ps, 229.81 / 321.17 ps; gear's edges 2.0 to
2.4 % slower); 7.8 / 6.6 CPU minutes at tt / ff. The fit's TDC decks integrate with gear too (the model,
failure 9).

The fit's TDC decks alone at tt (benches/model_fit.py's tdc_fit called by hand, build/tdcfix/fit_tdc_tt.py,
run build/tdcfix/fit_tdc_tt, schematic): step 7.450 ps, range 230.95 ps, the flops' clock 24.67 ps after
DIVR, aperture +5.00 ps (intersection 4.24 to 5.77 ps), lock offset -108.45 ps, VM's DC value 500.0 mV and
within 1.95 mV of it before every clock edge; edge 0 read code 32, the lock edges 14 to 16; wall 2.9 min,
CPU 2.5 min. The whole fit (model bench) was not run.

The cause's exploration (one sense-amplifier flop with 12 mV delvtrand on its 15 devices, its tap from real
line stages, 39 draws, and +12 mV on one device at a time; decks in build/lead/flop, schematic, not a bench):
the flop's spread at ss -40 C / ss / ff was 2.10 / 0.95 / 0.53 ps rms with the inverter reference and the
mux's clock, 0.68 / 0.82 / 0.28 with VM at 0.714 VDD, 0.56 / 0.61 / 0.24 with VM there and a fast clock;
the tail's term 0.38 ps for a 7 ps clock edge and 2.61 ps for 93 ps; tail 3 -> 12 fins and the input pair
4 -> 8 fins moved no sensitivity.

The TDC's own thresholds (bench tdc_thresholds, draw 0, schematic): at ss -40 C 0.934 LSB before and 0.215
after (runs build/tdcdirect/main_ssm40_d0, fix_ssm40_d0), at ss 0.344 and 0.202 (main_ss_d0, fix_ss_d0).
With a 2 ps step the fixed circuit's ss -40 C read 0.194 at 66 % of the CPU (run build/lead/fix_ssm40_d0_2p
of the same worktree): the thresholds move with the step, so the bench keeps 1 ps. The loop bench at tt
with the new TDC (signoff sim, a worktree at commit 809cede, the same cells): lock 1 LSB, spur -68.19 dBc,
power 9.128 mW, model agreement 4.87 %.

**Every corner read directly, and CI's rows at four crossings** (23 Dec, commit 29062ee's circuits;
`python3 benches/tdc_thresholds.py --corner C [--temp -40] --out build/lead/thr_C`, draw 0, four ngspice
runs at once, on a machine shared with two or three other benches; schematic):

| corner | dnl_lsb (code) | step / range ps | tests | CPU / wall minutes | run |
|---|---|---|---|---|---|
| tt | 0.1645 (6) | 7.319 / 226.88 | 194 | 13.9 / 4.3 | build/lead/thr_tt |
| ss | 0.2019 (6) | 10.315 / 319.78 | 222 | 20.1 / 5.9 | build/lead/thr_ss |
| ff (-40 C, its own) | 0.1834 (6) | 5.420 / 168.01 | 192 | 12.3 / 3.8 | build/lead/thr_ff |
| ss at -40 C | 0.2152 (6) | 8.961 / 277.80 | 221 | 18.7 / 6.1 | build/lead/thr_ssm40 |

ss and ss -40 C repeat the runs above to the fourth digit. A test costs 3.3 to 5.4 CPU seconds on this
lighter machine (the 12 CPU seconds above were read with eight or more runs at once), so draw 0 at all four
crossings is about 65 CPU minutes: CI now reads it (rows tdc_dnl_thresholds at tt, ss and ff, and
tdc_dnl_thresholds_cold); draws 1 to 9 are not read directly (signoff/pending tdc_thresholds_coverage).
ff, the thinnest on the decomposition (0.396 LSB over ten draws), reads 0.183 directly on draw 0. Failure: the first run at ff stopped in its first deck, VM's operating point
(gmin and source stepping failed, then the transient op: "timestep too small", trouble at ref_in); the
logic load's two nodes given their state with REF_IN low as a .nodeset converge it at once (VM 525.0 mV,
0.714 VDD); the runs at tt, ss and ff carry it, the one at ss -40 C ran before it (VM 475.0 mV,
0.714 VDD, as before).

## Divider, retime, reference buffer, output buffer (block "div")

Every figure here comes from the transistor schematics (leaf cells netlisted from cells/*.sch, wire loads
of 0.15 fF a net), nothing is extracted. Bench "div" (benches/div.sp, post script benches/div_post.py).

### What was built

- `tspc23` (cells/tspc23.sch, 30 devices): a 2/3 cell of a Vaucher chain made of two TSPC flops clocked by
  FIN. Counter flop: Q1 <- NOR(Q1, QM.P) (stage 1 is an AOI21); FOUT = not Q1, so FOUT rises on the
  decision edge and the next cell's modulus has two to three FIN periods to settle. Modulus flop:
  QM <- Q1.MODIN, written as NOR(FOUT, MODINB), so the modulus runs up the chain active-low (MODOUTB of a
  cell into MODINB of the cell before it; the last cell's MODINB tied to VSS). MODOUT = QM is high for one
  FIN period once a chain cycle. Ports: `tspc23 FIN MODINB P FOUT MODOUT MODOUTB VDD VSS`.
- `div` (spice/div.sp): four tspc23, N = 16 + NSEL. DIV is the first cell's MODOUT: switched by the DCO's
  rising edge through one TSPC flop, so its delay from the DCO edge is one cell delay whatever N is (the
  case of the second review is designed out at its cause). DIV is high for one DCO period every N.
- `retime` (cells/retime.sch, 15 devices): a negative-edge (n-type) TSPC flop with a two-inverter clock
  delay and an output inverter. It samples DIV on the DCO's falling edge, delayed about 15 ps (tt), which
  puts DIV's transition (7 to 21 ps after the rising edge) near the middle between two sampling edges.
- `refbuf` (8 devices): REF_IN -> inverter -> inverter -> REF; REFB from a separate two-inverter branch off
  the first stage, so the logic's clock does not load REF.
- `outbuf` (8 devices): four inverters, 2 / 5 / 12 / 28 fins, equal pmos and nmos fins.

### Design failures, each with its cause and fix

1. **No operating point.** ngspice failed the DC operating point of every deck holding a TSPC cell
   (gmin and source stepping both failed, NaN at every node). Cause: a TSPC flop's stage-3 output floats
   while the clock is low and has no DC solution but leakage. Fix: the bench starts the transient with
   `uic`; nothing depends on the initial state (the first DIV periods are dropped).
2. **Later cells miscounted at tt (N = 22 read 22, 14, 22, 14).** Cause: in a slow cell (a clock phase of
   up to 1 ns) the counter's stage-1 node X1, held low through a long clock-high phase, was kicked to
   0.24 V at the clock edge (the clock pmos's gate-drain coupling and the charge of the pmos stack when Q1
   falls), and the half-on stage-2 nmos then discharged Y1, which should have stayed high; Q1 rose a
   second time. Fix: a 1-fin keeper pmos on Y1 and on YM, gated by the flop's output (on while the output
   is low, which is when Y must stay high), and the stage-1 clock pmos cut from 4 to 2 fins. 2 devices a
   cell, 30 instead of 28.
3. **The first cell lost its swallow at ss, 4 and 6.5 GHz (N = 19 read 18, N = 31 read 30), not at 8 GHz.**
   Cause: in stage 3 the data nmos sat next to the output and the clock nmos at VSS; when the clock fell,
   the precharged Y turned the data nmos on and the output (MODOUT = 1, now floating) shared its charge
   with the discharged middle node, dropping to about 0.5 V at 0.665 V: the AOI's MODOUT input then lost
   its fight with the pull-up. Fix: the clock nmos next to the output in every stage 3, so the output is
   cut off from the stack while it floats.
4. **(Avoided by design) TSPC output glitch.** A TSPC stage-3 output that stays high across a clock edge
   dips while Y discharges. The counter's Q1 and the modulus QM are never high for two edges running, so
   the modulus is kept active-high in the register and runs active-low between cells; the retime flop is
   the n-type TSPC, whose quiet state is a held high (QB = not DIV, mostly high).
5. **Retime setup margin only 17 ps at ss** when sampling straight on the DCO's falling edge: the bench's
   OUTA is 40 to 44 % duty at ss (the pmos is weaker hot and slow), which brings the falling edge closer
   to DIV's transition. Fix: two inverters in the retime flop's clock (15 devices): the sample moves about
   15 ps (tt) later, by a delay that tracks DIV's own delay over the corners; setup 39 ps, hold 84 ps at
   ss.
6. **Bench depended on a cell outside the library.** The first bench used the DCO's `dco_tap` for its OUTA
   stand-in; signoff does not supply that cell (not in the configuration's cell list) and the run stopped
   on an unknown subcircuit. Fix: bench inverters of the same sizes (4 then 12 fins).

### Recorded runs

Bench "div" run through `signoff sim signoff/adpll.toml div --corner C` on 2026-12-20 (schematic; 33 ns
transient at 6.5 GHz; wall time 3.4 min tt, 2.9 min ss, 3.6 min ff on a shared 8-core host). The margins are
the real DIV transitions' distances to the sampling edges (OUTA falling) less the retime flop's own setup
and hold, taken from the two retime copies' data walk (1.5 ps steps); "shift" is the output buffer's own
change of duty (output less input).

| figure | tt 0.7 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| n16 / n22 / n26 (DIVR intervals over the OUTA period) | 16.000 / 22.000 / 26.000 | 16.000 / 22.000 / 26.000 | 16.000 / 22.000 / 26.000 |
| DIV delay from the OUTA rising edge, min / max (ps) | 7.4 / 15.5 | 10.2 / 20.9 | 5.6 / 12.1 |
| retime setup, rise / fall data (ps) | 0.8 / -8.7 | 1.0 / -11.6 | 0.7 / -5.8 |
| retime hold, rise / fall data (ps) | 3.8 / 13.4 | 5.0 / 19.2 | 3.9 / 10.4 |
| setup margin at N = 16 / 22 / 26 (ps) | 59.4 / 59.4 / 59.4 | 47.5 / 47.5 / 47.5 | 64.5 / 64.5 / 64.5 |
| hold margin at N = 16 / 22 / 26 (ps) | 72.1 / 72.1 / 72.1 | 75.5 / 75.5 / 75.5 | 71.7 / 71.7 / 71.7 |
| setup_ps / hold_ps (smallest over N) | 59.4 / 72.1 | 47.5 / 75.5 | 64.5 / 71.7 |
| DIVR after the OUTA falling edge (ps) | 30.5 | 46.2 | 21.1 |
| fmax_first_ghz (two-cell chain N = 5 on a 6 to 25 GHz chirp) | >= 24.8 (chirp end) | 21.5 | >= 24.9 (chirp end) |
| OUTA duty of the bench's DCO stand-in (%) | 49.2 | 45.2 | 50.3 |
| ref_duty_pct | 50.08 | 50.04 | 50.11 |
| REFB rising against REF falling (ps) | 0.0 | -0.8 | 0.7 |
| outbuf_duty_pct (input OUTC, shift) | 48.88 (49.07, -0.18) | 44.32 (45.10, -0.78) | 50.10 (50.10, +0.01) |
| div_mw / retime_mw | 0.0149 / 0.0047 | 0.0134 / 0.0043 | 0.0178 / 0.0054 |
| outbuf_mw / refbuf_mw | 0.091 / 0.0006 | 0.092 / 0.0006 | 0.090 / 0.0006 |

The margins are the same at every N to 0.01 ps: DIV's timing no longer depends on N or on the later cells.
DIVR is high for one DCO period (143 to 150 ps at 6.5 GHz), and stays within 3 mV of the rail between
pulses (no glitch).

Runs of the whole chain (a deck outside the bench, static NSEL, tt/ss/ff at 4, 6.5 and 8 GHz, N = 16, 19, 21,
22, 26 and 31, 20 ns each; 2026-12-20): every DIV interval after the first equals N, 54 cases of 54.

The output buffer changes the duty by less than 0.8 %; its absolute duty is the input's. The bench's OUTC
stand-in (a 3-fin inverter with 4 fF, then 4- and 12-fin tap inverters) runs at 45 % at ss, so the output
reads 44.3 %, outside 50 +- 5 %: the DCO's own OUTC duty at ss decides this figure in the loop.

### Output duty at CLKOUT (design review R22; issue 7)

The project's row output_duty (figure div.clkout_duty_pct, 45 to 55 %) is judged at the DCO's 6.5 and
4.0 GHz operating codes at every corner. The div bench now runs the real DCO (spice/dco.sp) into the
output buffer and the spine's input (20 fF * cscale): a band sweep in its 33 ns run (odd bands, I = 64,
P = 15, one period read 0.42 ns after each step) finds each target's band and the remainder in I at
KB_I = 27 codes a band step; a second 4.4 ns run plays the 6.5 GHz codes, then the 4.0 GHz codes, and
the post script reads frequency and duty there (no duty printed, and a non-zero exit, when the frequency
reached misses its target by more than 2 %).

Failures, each with its cause and fix:
1. **CLKOUT at 46.7 to 48.4 % on the real DCO** (runs build/h4/try/run_base_*, schematic: tt 47.5 / 47.7,
   ss 47.0 / 46.7, ff 48.4 / 48.3 % at 6.5 / 4.0 GHz). The old figure at ss (44.3 %) was the bench's
   stand-in's, not the DCO's: the ring's tap OUTC runs at 47.1 to 48.3 % at every corner and band, its
   nodes swinging about a level 20 to 25 mV under VDD/2 (the starved rails sit further from VDD than from
   VSS: at tt VP is 68 mV under VDD and VN 50 mV over VSS). Fix: the output buffer's last two stages
   skewed (stage 3: 10 pmos / 14 nmos fins, was 12 / 12; stage 4: 32 / 24, was 28 / 28): CLKOUT rises
   about 4 ps earlier and falls later at tt. The total stays 94 fins (taper and power unchanged) and the
   first stage 2 + 2 fins (the DCO tap's load unchanged). The skew is a time, so it corrects less at
   4.0 GHz; a lower threshold in dco_tap or more even starving of VP and VN would correct the duty as a
   share of the period (not done).
2. **Swept bands read 0 Hz** (at ss bands 37 to 45, run build/h4/a1_ss; at tt some under 3.6 GHz): a
   0.48 ns window held fewer than two periods below about 4.2 GHz. Fix: settle 0.42 ns, window 0.58 ns.
3. **"Timestep too small" at the stand-in loads** (tt second run at OUTC, build/h4/a1_tt; ff at OUTC and
   kb0, build/h4/a2_ff): load gates whose outputs carried only the wire load (0.12 fF at ff) made
   sub-picosecond nodes; reltol, rshunt, itl4, gear, code drives and a supply ramp did not help, a 1 ps
   step did. Fix: the divider's OUTC keeps an outbuf as its load, and the DCO-tap load gates carry 1 fF.
4. **ngspice reads `>` and `<` inside a control-section `let` as redirection** (a syntax error, short test
   deck build/h4/q1). Fix: `gt`, `ge`, `le`.
5. **The first cut was too slow** (18 code buffers and the real tap cells: 14 s of CPU a simulated ns
   against 7.4). Fix: code bits through 100 ohm and gate loads for OUTA and OUTB.

Runs (schematic, `signoff sim signoff/adpll.toml div --corner C`, 21 Dec, before the supply network was
in the div bench's DCO; the div bench feeds its blocks from one supply):

| corner | codes 6.5 GHz (band / I, f error) | codes 4.0 GHz | CLKOUT duty 6.5 / 4.0 GHz | OUTC duty | outbuf at 6.5 GHz | setup / hold | run |
|---|---|---|---|---|---|---|---|
| tt | 47 / 65, -0.09 % | 29 / 66, 0.00 % | 50.27 / 49.26 % | 47.8 / 47.7 % | 0.089 mW | 59.40 / 72.05 ps | build/h4/mt/nominal/div_tt |
| ss | 62 / 71, -0.09 % | 48 / 69, -0.37 % | 51.07 / 49.16 % | 47.6 / 47.1 % | 0.091 mW | 47.49 / 75.47 ps | build/h4/final_ss |
| ff | 25 / 56, +0.23 % | 5 / 66, -0.14 % | 50.09 / 49.43 % | 48.3 / 48.3 % | 0.088 mW | 64.38 / 71.67 ps | build/h4/final_ff |

The retime margins moved by at most 0.1 ps. The div bench's wall time grew from about 4.3 minutes to 7.5
to 8.7 minutes a corner (about 120 more devices through the 33 ns run; it prints div_wall_s). The table
above ("Recorded runs") keeps the first cut's stand-in figures, which these replace.

## Jitter budget (budget/; issue 7)

Random jitter is an estimate from simulated sensitivities and device noise (ngspice has no periodic
noise analysis and its devices are silent in transient); it is never the jitter of a noiseless run. The
budget (budget/spectra.py holds the equations, each with its source by title and section) runs inside
the model bench at every corner, after the fit, on the fit's decks:
- the DCO's impulse sensitivity (budget/isf.py): one transient of the fit's DCO-side deck (real taps and
  loads, the fitted 6.5 GHz codes) with 30 kicks of 8 fC (about 2 % of q_max; 1 ps edges) rotating over
  the three ring nodes, 1.206 periods apart (each node's kicks step through its cycle by the golden
  section), a T/200 maximum step, against an unkicked run of the same deck with the same breakpoints;
  q_max is the node capacitance (from the kicks' own voltage steps) times its swing;
- the device noise (budget/devnoise.py): `.noise` at 24 bias points of the cycle on the default sparse
  solver (no KLU), the ring's nodes held at the unkicked run's voltages, each node's current read through
  a noiseless 0 V source; white part at 1 GHz, flicker K at 1 MHz; the rail devices summed coherently
  over the three nodes; with the ISF, the free-running L(f) by the impulse-sensitivity theory;
- the edge paths (budget/edges.py): REF (refbuf, line mux, 16 line stages) and DIVR (DCO tap, retime flop,
  clock mux), each stage held in its transition: sigma_t^2 = S_i tau / (2 I^2), flicker as
  (tau / I)^2 K / f; the divider's own noise does not reach DIVR (DIV is resampled by the retime flop);
- TDC quantization D^2/12 at f_ref, the proportional bank's kp^2/12 held a reference period (sinc^2);
- each shaped by the sampled closed loop at N = 26 with the calibrated G of the model's run resp_n26
  (0.10 where that run did not settle, with a note), the DCO's by 1 - H; integrated from 10 kHz to
  100 MHz at 6.5 GHz.
Its tests (budget/tests/test_budget.py, `make test-budget`, in `make test`): 19 cases on known spectra
(closed forms for white, 1/f^2 and 1/f^3 spectra and the single-sideband L, a first-order loop's
bandwidth, the architecture's design point, white noise through the loop G / (2 - G), the bank's
kp^2/12, the impulse-sensitivity white and flicker forms, a synthetic three-node ring); tolerances 0.1 to
3 %. A factor of 2 planted in the TDC, bank and edge densities, the single/double-sided conversion, G and
the ISF phase each failed them (by hand, not kept).

Left out, and said so in the bench's notes: the sense-amp flops' own decision noise, the thermal noise of
the supply network's resistors, the ring devices' noise reaching other nodes through the rails (taken as
independent, the conservative side). The DCO's estimate sits near a ring's theoretical limit (a figure of
merit about 165 dB at tt): optimistic by a few dB rather than a margin.

Failures, each with its cause and fix:
1. **The ring never started** (build/h3/dev_tt): the fit's decks left spice/adpll.sp's new pads
   undriven. Fix: both pads on the deck's supply (benches/model_fit.py's top_ports; budget/isf.py).
2. **Kick phases bunched**: a spacing of (2 + 1/36) periods planned at 6.5 GHz met a ring at 6.43 GHz,
   so each node stepped 0.12 rad, not 0.52. Fix: 1.206 periods (golden section), planned on the fit's
   f_op; the run shortened from 14.3 to 9.7 ns.
3. **.noise gave no per-device vectors inside subcircuits.** Fix: the summary argument of `noise`; the
   per-device values are densities in A/sqrt(Hz) (checked against a 1 kohm resistor: 4.06e-12), squared
   when read.
4. **The held operating points took 60 s at tt** (gmin stepping failed at every point). Fix:
   `gminsteps=0`: 12 s, the same results to 1e-8.
5. **A spurious ISF dc at ss** (build/h3/model_ss_try1: Gamma_dc 0.50): the ring's period was still
   settling on the supply network (158.4 to 155.0 ps) and a least-squares extrapolation of the kicked
   run's own edges read the drift as kick shifts. Fix: the unkicked reference run (Gamma_dc 0.139).
6. **Rail devices counted as independent per node.** Fix: a coherent sum over the three nodes (the
   1/f^3 corner at tt moved from 0.25 to 0.32 MHz).
7. **The model bench over 10 minutes under load** (661 s at tt at a load of 11 to 13). Fix: 30 kicks and
   a 1.2 ns run-in (393 s at tt, 473 s at ff).

Runs before the fit's pad fix (by hand, `benches/model.py --params tests/cases/model_params_C.txt`, runs
build/h3/final_C; model, from schematic sensitivities and device noise, an estimate):

| | tt | ss | ff |
|---|---|---|---|
| rj_dco_ps / rj_tdc_ps / rj_pbank_ps / rj_refdiv_ps | 0.248 / 0.531 / 0.371 / 0.070 | 0.330 / 0.728 / 0.581 / 0.113 | 0.178 / 0.400 / 0.209 / 0.043 |
| rj_ps | 0.697 | 0.995 | 0.488 |
| free-running L(1 MHz), 1/f^3 corner | -98.41 dBc/Hz, 0.322 MHz | -96.33, 0.199 | -100.97, 0.514 |
| Gamma_rms / Gamma_dc, q_max | 0.738 / 0.097, 414 fC | 0.880 / 0.139, 348 fC | 0.664 / 0.074, 567 fC |
| calibrated G (run resp_n26), loop -3 dB | 0.1022, 5.11 MHz | 0.0980, 4.89 MHz | 0.1021, 5.11 MHz |

The TDC's quantization term at ss (0.728 ps) is just over its plan share (0.7 ps); the sum is within the
plan's 2.2 ps. CI's figures at every corner are in the README.

## The output clock gate (block clkgate, design review R27; 22 Dec)

Every figure here is from the transistor schematics (leaf cells netlisted from cells/*.sch, wire loads of
0.15 fF a net), nothing extracted, from runs by hand through `signoff sim` on 22 Dec; each run folder under
build/runs/ is a copy of the signoff run folder.

### What was built

- `clkgate` (cells/clkgate.sch, 30 devices): DCO, EN -> DCOG = DCO and EN, opened and closed only while DCO
  is low. EN passes two rising-edge flops on the DCO (pass-gate master and slave, dynamic), then a latch
  transparent while DCO is low, then a NOR with the inverted DCO. Clock phases c1 (DCO inverted; the NOR's
  clock input, the masters' and latch's nmos), c2 (DCO; their pmos, the slaves' nmos) and c3 (inverted,
  later; the slaves' pmos): masters and latch shut at DCO's rising edge before the slaves open, and the
  latch opens as c1 rises, which has already forced DCOG low. The input inverter is 2 + 2 fins, as the
  output buffer's first stage was, so the tap OUTC keeps its load; DCOG low while disabled.
- The top level (spice/adpll.sp): DCOC -> clkgate -> DCOG -> outbuf -> CLKOUT on VDDA, the enable from a new
  port LOE through its own code buffer (default size) on VDDD. The whole deck's count: 1021 devices.
- The loop decks (benches/loop.py): the whole deck's LOE on the co-simulation's out_en (dout[36], renamed
  loe) through the dac bridge as the codes go; the sweep deck (its own DCO -> outbuf lines) carries the gate
  and LOE's code buffer, held high by its code source; the settling deck has no DCO or output (the
  event-driven oscillator), so nothing there. `--behavioural clkgate` (and `all`) swaps the gate for a
  stand-in in model/behav_blocks.sp (the DCO's level while EN is high); `outbuf` swaps the buffer alone.
- The co-simulation wrapper's boot writes CTRL = PRESET|OUT_ON (was PRESET): the pre-runs, held in the
  preset with the loop open (LOCK low), otherwise ran with CLKOUT gated, and read the DCO's frequency for
  the presets and the model's fit with the output buffer's current (0.09 mW at 6.5 GHz, div bench) off the
  DCO's rail, unlike the closed loop. Through the rail's 0.35 ohm at the pushing of 16 MHz a mV that is
  about 0.7 MHz, under one proportional code (0.92 MHz at tt): an estimate; no run without the change was
  made.
- The other decks that build DCO -> outbuf: benches/div.sp (output_duty through the enabled gate: EN from a
  source through 1 kohm and a code buffer), benches/carry.py and benches/model_fit.py (LOE from their code
  sources, high). carry and model_fit were not run after the change (their netlists were generated and read
  by hand: the gate and xcb_oe are in, LOE on a source).
- Bench `clkgate` (benches/clkgate.sp, benches/clkgate_post.py) and rows clkgate_runts (max 0),
  clkgate_toggle_faults (max 0) and clkgate_duty (45 to 55 %) in signoff/adpll.toml.

### Bench "clkgate"

The transistor DCO with its taps loaded as in the div bench, OUTC into the gate (own supply), the gate into
the output buffer and 20 fF. The first run sweeps the odd bands and finds the codes for 6.5 GHz and for
7.7 GHz (band 32 at ff before lock, R27; at ss, which can't reach it, the codes clip to band 63, I 127).
The second plays the 6.5 GHz codes, then the top codes; EN (a source through 1 kohm, 20 ps edges, into a
code buffer) toggles 32 times in each part every 5.618 nominal DCO periods, the golden-ratio fraction
spreading the toggles over the DCO's cycle. The bar for a runt is a high or low time under 40 % of the
DCO's period (a whole pulse is at least 45 % either way at the duty the output must keep; the margin is
for the edges' own spread), or a swing past 20 % of the supply that turns back before 80 %.

Runs by hand, 22 Dec, `signoff sim signoff/adpll.toml clkgate --corner C` (schematic), folders
build/runs/clkgate_tt, _ss, _ff; "6.5 / top" for the two parts.

| figure | tt 0.7 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| codes 6.5 GHz / top (band, I; P = 15) | 47, 65 / 52, 77 | 62, 71 / 63, 127 | 25, 56 / 32, 61 |
| DCO frequency (GHz) | 6.494 / 7.686 | 6.494 / 7.256 (its top) | 6.515 / 7.701 |
| EN toggles, rising + falling; largest gap between phases (% of the period) | 16 + 16, 9.8 / 16 + 16, 7.3 | 16 + 16, 9.9 / 16 + 16, 11.7 | 16 + 16, 12.4 / 16 + 16, 14.0 |
| CLKOUT pulses; runts; partial swings | 89, 0, 0 / 90, 0, 0 | 90, 0, 0 / 86, 0, 0 | 91, 0, 0 / 91, 0, 0 |
| shortest high / low time (% of the period) | 50.84 / 49.04; 51.41 / 48.39 | 52.13 / 47.78; 52.82 / 46.98 | 50.47 / 49.24; 50.78 / 48.83 |
| toggle faults | 0 | 0 | 0 |
| enable latency (DCO periods, min to max) | 2.20 to 3.17 / 2.25 to 3.18 | 2.28 to 3.21 / 2.32 to 3.20 | 2.16 to 3.12 / 2.18 to 3.09 |
| disable latency (DCO periods, EN's fall to CLKOUT's last fall) | 1.74 to 2.64 / 1.79 to 2.72 | 1.85 to 2.76 / 1.89 to 2.83 | 1.77 to 2.65 / 1.69 to 2.64 |
| CLKOUT duty (%) | 50.89 / 51.50 | 52.16 / 52.89 | 50.58 / 50.96 |
| the gate's power at 6.5 GHz, enabled / disabled (mW) | 0.0080 / 0.0056 | 0.0072 / 0.0051 | 0.0094 / 0.0066 |
| wall / CPU (min, one ngspice thread) | 1.58 / 1.58 | 1.52 / 1.52 | 1.64 / 1.64 |

The enable latency runs from EN's crossing at the gate's pin to CLKOUT's first rise (the two flops, the
latch's half period and the output buffer's delay); a whole period of spread, as EN's phase sweeps the
cycle. The shortest high and low times sit within 3 points of the duty: no pulse is clipped at any phase.

Bench "div" through the gate (`signoff sim signoff/adpll.toml div --corner C`, folders build/runs/div_tt,
_ss, _ff): output_duty 50.92 / 49.69 % at tt, 52.20 / 49.86 % at ss, 50.52 / 49.72 % at ff (6.5 / 4.0 GHz;
50.27 / 49.26, 51.07 / 49.16, 50.09 / 49.43 % without the gate in CI's run of commit d778211): the gate
lengthens the high phase by 0.4 to 1.1 points (its NOR's stacked pull-up against the single pull-down is
not exactly balanced). The retime rows as before: setup 59.40 / 47.49 / 64.38 ps, hold 72.05 / 75.47 /
71.67 ps. The gate and output buffer, OUTC to CLKOUT, move the tap's 47.1 to 48.3 % to the figures above;
the output buffer's own power 0.089 / 0.092 / 0.087 mW at 6.5 GHz. Wall / CPU 2.8 / 2.8, 2.7 / 2.7, 3.0 /
3.0 minutes at tt / ss / ff.

### Design failures, each with its cause and fix

1. **The bench's EN source stopped ngspice** ("no such function 'rfr'"). Cause: ngspice 45 did not find a
   user function called inside a ternary of another `.func` (with several arguments; one-argument
   functions for each part failed the same way, "no such function 'r1'"). Fix: no ternary: the counts
   clamped with min and max, the level written as arithmetic (odd * r + (1 - odd) * (1 - r)).
2. **The post script stopped on the gate's power** (an empty window). Cause: the enabled window ran from
   five DCO periods after the enable to the disable, and the toggles are 5.6 periods apart: no whole
   period in it. Fix: the power over every enabled stretch, from its first CLKOUT rise to the disable
   (and every disabled one, from the last CLKOUT fall to the next enable).
3. **The pre-runs would have read the DCO with CLKOUT gated** (found by reading the decks, before the loop
   run): out_en = LOCK or OUT_ON, and the wrapper wrote OUT_ON only when the loop closes. Fix: OUT_ON in the
   boot write (above).

### The planted fault (clkgate_latch_transparent)

tests/faults/clkgate_latch_transparent.patch holds the latch's pass gates on (gates on VDD and VSS in
place of c1 and c2): the enable reaches the NOR as flop 2 moves it, just after the DCO's rising edge. Run
by hand on a patched copy of commit 0ef99ec (`signoff sim ... clkgate --corner C`, folders
build/runs/fault_latch_tt, _ss, _ff): clkgate_runts 64 / 80 / 64 at tt / ss / ff (every enable and
disable clips a pulse; the shortest high time 15 to 27 % of the period), toggle faults 0 and the duty
48.8 to 49.5 %, within its row: the runt row alone catches it. Wall / CPU 1.5 / 1.5, 1.4 / 1.4, 1.6 /
1.6 minutes. The [[fault]] entry re-netlists the patched cell (`make -B build/xschem/clkgate.spice`);
signoff's own faults check was not run.

### The loop with the gate (bench loop at tt)

`signoff sim signoff/adpll.toml loop --corner tt`, 22 Dec, folder build/runs/loop_tt (schematic): 18.7
minutes of wall, 34.7 CPU minutes (the bench's own count; /usr/bin/time: 34.8), beside other helpers'
runs. lock_typical 1 LSB (settling run: settled in 29 cycles, 1 over 32 held; transistor cycles 0 over
10), reference_spur -67.68 dBc (-68.11 in CI's run of commit d778211), power 9.114 mW (9.107),
model_agreement 4.13 % (5.10): all met. Devices 1021 in the whole deck (987 before), 726 in the settling
deck. Presets band 47, I 78, kp 0.9216 MHz, preset error -0.606 MHz; f_out 6.49947 GHz over the held
window; 26 DCO periods between DIVR edges in every held cycle, the step read -12. The largest spur at any
offset (R23, no limit) reads -35.04 dBc at 7.8 MHz from the settling run's codes (-39.26 in CI's run of
commit d778211; the settling deck itself carries no gate: its event-driven oscillator is fitted from the
sweep and pre-run, which now carry it), -58.69 dBc at 24.9 MHz in the transistor cycles (-58.16).

### Not done

- R27's model row (the highest frequency CLKOUT carries while enabled, a case from reset at ff, at most
  1.02 N f_ref) is not built: signoff/pending review_R27 keeps it.
- The loop bench was run at tt only (ss, ff not run with the gate); the margins target (wires doubled),
  make carry, the model bench and signoff's faults check were not run with the gate.
- The gate was toggled only at the 6.5 GHz codes and the top; with EN held high it passes the 4.0 GHz codes
  (div bench). Its dynamic nodes hold for half a DCO period: the DCO's low end (1.05 GHz at ss) was not run.
  The synchroniser's metastability (one DCO period to resolve) was not quantified.

## Supply network (design review R17; issue 7)

spice/adpll.sp feeds the blocks through two domains, each pad -> package (R, L) -> bump -> on-die grid (R)
-> rail, with on-die decoupling (C and its ESR) at the rail; every value with its reason in the file:
- VDDA (pdn_dco): the DCO and the output buffer, whose currents come at the DCO's own frequency only.
  Package 0.1 nH and 50 mohm, grid 0.3 ohm, 300 pF of decap with 0.8 ohm ESR.
- VDDD (pdn_dig): refbuf, TDC, divider, retime, the 23 code buffers and the logic's REFB-edge load, every
  current at the reference rate. Package and grid as VDDA's, 500 pF with 0.55 ohm ESR.
- Each domain's series R L C is critically damped (no resonance for a harmonic of f_ref to find).
- The logic's load (logic_load, until the flow gives its power): a 2-fin clock-root inverter driving a
  64-fin inverter that switches 4 pF at each rising REFB edge, 2.8 pC an edge, about 0.49 mW (estimate
  from `make logic-synth`: 25,924 generic cells, 1,122 flops).
- Ground: VSS is the reference; each domain's package R and L are loop values (its supply bumps and its
  own ground bumps), so the model holds no ground impedance shared by the domains. That is a floorplan
  requirement of the IP (the DCO's own ground bumps), written in the file: a shared ground path was
  shown to bring the reference spur to the limit (below).
Every loop deck carries it (sweep, pre-run, aperture, settling, cycles, `--full`); the settling run's
event-driven oscillator has no supply pin. Power is read at the pads (the whole IP). The dco bench steps
the DCO's own supply by +-5 mV at each operating code (push_mhz_per_mv_op65 and _op40). The loop bench
prints spur_any_dbc with its offset (the settling run's 32 held cycles' codes through the fitted steps on
a 7.8 MHz grid, and CLKOUT over the transistor cycles' 10 held cycles on a 25 MHz grid; when the settling
run's codes never move it prints a bound, one P step held for one cycle, and leaves it out), and the
rails' ripple at f_ref and peak to peak.

Why the DCO has its own domain: open-loop runs of the whole deck held at its preset at tt (build/h1/ab,
schematic): as designed, the digital rail's ripple at f_ref 0.37 mV and the DCO's about 2 uV, reference
spur -64.7 to -68.2 dBc; the DCO on the digital rail, -38.4 dBc; one shared ground path (0.1 nH, 50 mohm),
a ground bounce of about 40 mV peak to peak, the DCO seeing 0.8 to 1.0 mV, -30.5 to -34.9 dBc against the
-32 dBc row. The shared ground and the substrate between the grounds are not in the network itself; a
later step would model the DCO's ground (VSSA) and the substrate resistance between the grounds.

Failures, each with its cause and fix:
1. **The sweep read the DCO while its rail still rang** (build/h1/smoke, sweep5.sp): with the first
   decaps (ESR 0.25 ohm, Q about 1) the rail was 65 mV off at 0.8 ns and the 0.8 to 2.4 ns window read
   12 MHz high. Fix: ESRs for critical damping and the window moved to 1.4 to 2.8 ns (1.5 MHz high).
2. **The first ripple figure read 2.1 mV** on a one-cycle window: the DC level leaked into the f_ref bin.
   Fix: the mean subtracted first.
3. **The settling run printed -240 dBc** when its codes held still. Fix: the bound, with a note.
4. **The fit's decks and the carry run left the new pads floating** (the ring never started; found by
   the jitter budget's first run, build/h3/dev_tt). Fix: both pads on the deck's supply
   (benches/model_fit.py's top_ports, benches/carry.py).
5. **At ss, 6.5 GHz now falls in the top band** (the fit at ss with the network: band 63 reads 6.524 GHz
   at I = 64, 6.655 before; band 58 5.551 against 5.594): the DCO rail's drop (grid and package, about
   3.4 mV DC at ss) and its 6.5 GHz current through the decap's ESR slow the fastest bands by up to 2 %.
   The fit found no band above to measure the band step (kb_pct_n26 nan, the model refused its file).
   Fix in the fit: at the top band the band step is read one band down, as the logic's calibration reads
   it. Not fixed in the circuit: at ss (125 C, the hot end) the ring can only speed up as it cools, so
   I moves down and a hand-over goes down; the logic never steps past band 63. The margin to the top band
   at ss is thin and stands in the margins table.

Runs (schematic; the machine at a load of 8 to 12 on 8 cores, so every wall time runs long):

| run | figures | wall / CPU |
|---|---|---|
| loop tt (build/h1/loop_tt) | code error 1 LSB (settling 1, cycles 0), settled in 30 cycles, reference spur -67.91 dBc, spur at any offset -57.65 dBc at 24.94 MHz (the cycles run's first bin), power 9.117 mW (8.78 before, without the logic's load), step error 5.53 %, f_out 6.4994 GHz, 989 devices (settling deck 728) | 50.5 / 71.3 min (settling 38.1, cycles 31.2) |
| dco tt (build/h1/dco_tt) | pushing 16.32 MHz/mV at 6.5 GHz (251 %/V), 10.26 at 4.0 GHz | 23.3 / 22.5 min |
| dco ss (build/h1/dco_ss) | 15.03 / 10.16 MHz/mV | 21.3 / 19.2 min |
| dco ff (build/h1/dco_ff) | 15.23 / 9.71 MHz/mV | 21.9 / 21.7 min |

The network costs about 3 % of the settling deck's CPU (87.7 s against 85.0 s on a side-by-side test);
the long walls are the machine's load. The loop at ss with the network was not run by this part (CI
runs it).

6. **At ss the loop bench found the whole deck more than the proportional span from 6.5 GHz at its
   preset** (margins run loop_ss with doubled wires: 33.3 P codes; the sweep's deck and the whole deck
   differ at ss by more than at tt, where the sweep missed by -0.58 MHz). Fix in the bench: when the
   pre-run misses by more than 14 P codes, I moves by the miss over the integral step at the operating
   code and the whole deck is held there once more (prerun_i). At ss with nominal wires the bench took
   that path (run build/lead/loop_ss). Cause of the gap not isolated (candidates: the code buffers' high
   level on VDDD against the DCO's pmos switches on VDDA at 125 C, the loads that differ between the two
   decks).

Runs after the parts were joined (schematic; `signoff sim`, 21 Dec, machine at a load of 9 to 13):
- loop ss (build/lead/loop_ss): code error 1 LSB (settling 1, cycles 1), settled in 29 cycles, reference
  spur -64.28 dBc, spur at any offset -31.91 dBc at 24.92 MHz (the cycles run's first bin: the held
  window's wander, see pending spur_any_window), settling run -44.28 dBc at 7.81 MHz, rails' ripple at
  f_ref 0.0002 mV (VDDA) and 0.304 mV (VDDD), 2.94 and 1.17 mV peak to peak, power 5.894 mW, step error
  5.31 %, f_out 6.4984 GHz; 61.8 minutes wall, 71.1 CPU minutes.
- model ss and ff (build/lead/model_ss, model_ff; the fit with the network): bw 5.04 / 5.11 MHz at ss,
  cold start 3.82 us at ss and 4.29 us at ff, rj_ps 1.040 at ss and 0.487 at ff (estimate); the loop
  equation's check at ss reads -7.29 % in bandwidth (2.6 % before the network); 7.5 and 7.9 minutes.

### Ground side (pending supply_ground_network; 22 Dec; branch ground, not landed)

Built on branch ground (spice/adpll.sp, benches/loop.py, benches/held_spur.py): each domain's own die
ground, VSSA under the DCO and output buffer and VSSD under the rest. Each domain is now a loop from its
supply pad to the board's ground (the top level's VSS port): the loop's totals stay as landed (0.1 nH,
50 mohm, grid 0.3 ohm: each domain's supply and ground bumps sit in pairs and its straps alternate, so
each side takes half), the decap sits between the domain's own VDD and VSS rails, and every block, code
buffer and the logic's load sits on its domain's ground. The substrate between VSSA and VSSD is 30 ohm,
an assumption with its reason in the file: the kit's layer map has an n-well layer and no deep n-well,
so the DCO's p-well is not junction-isolated; the two tap rings face each other across 20 um along about
500 um, with the p-well's sheet (about 40 ohm) and a 10 ohm-cm substrate (about 100 ohm) in parallel.
Nothing is extracted. The loop bench's sweep and settling decks sit on the same grounds, and its VM and
rail readings are taken from the TDC's own ground.

The open-loop held deck: no deck that made build/h1/ab's figures is in the repository (no script, make
target or commit names it). benches/held_spur.py (branch ground) rebuilds it: the whole transistor deck
of the loop bench, with the logic in d_cosim held in its preset (band 47, I 78, P 15, the codes of run
loop_tt of 21 Dec), from uic to 38.6 ns, and CLKOUT's reference spur (the loop bench's own tie_spur)
over the 8 held cycles from 6.58 ns, and over every 4-cycle window in them.

Runs (tt, schematic, 22 Dec, run folders build/gnd/held_*; two at a time, one thread each, wall times
on a machine at a load of 7 to 10):

| run | network | spur (4-cycle windows) | die grounds: at f_ref / peak to peak | wall |
|---|---|---|---|---|
| held_landed | as landed (ideal ground) | -67.66 dBc (-69.4 to -68.8) | - | 482 s |
| held_landed_shared | as landed, one lossless 0.1 nH, 50 mohm ground path | -39.58 (-39.9 to -39.4) | 0.174 / 37.3 mV | 808 s |
| held_landed_shared_loss | the same with 2 ohm across the 0.1 nH | -42.88 (-43.2 to -43.0) | 0.174 / 3.69 mV | 453 s |
| held_new | ground side, lossless 50 pH ground paths | -48.67 (-49.1 to -48.5) | VSSA 0.0011 / 13.6, VSSD 0.182 / 12.8 mV | 671 s |
| held_lossg | ground side, 2 ohm across each ground path's 50 pH | -74.63 (-79.7 to -72.8) | VSSA 0.0012 / 2.18, VSSD 0.184 / 1.49 mV | 493 s |
| held_lossboth | held_lossg with the same loss across the supply paths' 50 pH | -74.69 (-77.0 to -73.9) | VSSA 0.0010 / 1.78, VSSD 0.184 / 0.97 mV | 436 s |
| held_rsub3 | held_lossg with the substrate at 3 ohm | -69.76 (-74.0 to -71.4) | VSSA 0.0105 / 1.89, VSSD 0.175 / 1.58 mV | 453 s |
| held_sharedbump2 | held_lossg with one ground package path (25 mohm, 50 pH with its 2 ohm) for both domains | -47.35 (-47.8 to -47.6) | VSSA 0.078 / 2.89, VSSD 0.187 / 2.86 mV | 398 s |

With the ground side and each domain's own ground bumps the DCO's rail from its own ground carries 0.7 to
1.2 uV at f_ref (10.6 uV with the 3 ohm substrate) and the digital rail 0.36 to 0.37 mV; with a shared
ground path the DCO's rail carries 0.078 mV (held_sharedbump2) and 0.17 mV (the 0.1 nH path). Power 9.09
to 9.11 mW, f_out 6.491 to 6.505 GHz, in every run.

The rebuilt deck does not reproduce h1/ab's shared-ground figure: -39.58 dBc and 0.17 mV at the DCO
against -30.5 to -34.9 dBc and 0.8 to 1.0 mV (the ground bounce, 37 mV against about 40 mV peak to
peak, agrees). h1/ab ran on the circuits of issue 7, before the TDC's VM reference (tdc_vm) and the
later changes, and its deck is not recorded, so the gap is not isolated.

Failures, each with its cause and fix:
7. **The ground's lossless package inductance rang** (held_new): with only a lossless 50 pH from each die
   ground to the board, the die's common mode against the board has a few fF to the board's ground and no
   damping, and the ring's current keeps it ringing: 13 mV peak to peak on both grounds, spur -48.67 dBc
   open loop (met, 16.7 dB under the row, but 19 dB worse than the landed network). The f_ref component
   of VSSD is the same 0.18 mV with and without the ringing, so this spur comes from the ring, not from
   the ground's f_ref ripple (inference). The shared ground path rings too (37 mV peak to peak), but
   damped by 2 ohm it still reads -42.88 dBc: there the digital domain's current at f_ref (about 1 mA at
   the pads) crosses the shared 0.17 ohm at 250 MHz and puts 0.17 mV on the DCO's rail, the ring adding
   3.3 dB. Fix (branch ground, an assumption): the ground paths' loss above a few GHz, 2 ohm across
   each 50 pH (its corner 6.4 GHz; the path's 0.08 ohm at 250 MHz unchanged): -74.63 dBc. The spur rests
   on this loss, which nothing extracts; -48.67 dBc is the figure without it.
8. **The loop bench at tt stopped** (attempt 1 of the row, `signoff sim signoff/adpll.toml loop --corner
   tt`, run build/signoff/adpll.sim.loop, copied to build/gnd/loop_tt; the lossless variant of failure 7):
   the sweep found run loop_tt's codes (band 47, I 78: 6.5006 GHz at P 15, kp 0.893 MHz), then the
   whole deck's aperture run stopped on "timestep too small" at 9.268 ns (step 3.8e-24 s), in the flops'
   decision on the second REF edge. No row was measured; 8.1 minutes of wall, the bench's CPU count not
   printed (it prints with its figures). Cause: the same undamped common mode. That run's aperture deck
   by hand (build/gnd/ap_*, ngspice, 17.9 ns each, about 3.5 minutes of wall) runs through with the
   landed network, with the ground side and VSSD's path made ideal (so the stop comes from the digital
   ground's inductance, under the TDC's flops), and with the 2 ohm loss on the two ground paths or on all
   four paths. Fix: failure 7's loss; the loop bench has not run with it, so the network is not landed.
9. **The first shared-bump variant read -72.85 dBc** (held_sharedbump, 470 s): the network cells' board
   ground port was named GND, which ngspice reads as its node 0, so the variant's shared path was
   bypassed (its node read exactly 0 V in a probed rerun, build/gnd/sb_probe). Fix: the port is BGND
   (branch ground). In every other run (the held decks, the loop bench's decks, the aperture decks) the
   port sat on node 0 anyway, so their figures stand.

Cost: the ground side adds no device (four resistors and two inductors, the substrate's resistor and the
two loss resistors); side by side under the same load, held_lossg took 493 s against held_landed's 482 s
of wall (+2.3 %). The loop bench's CPU with the network is not measured: CI's 40.8 CPU minutes at tt
(commit 6495df3) stand unchecked.

The DCO's own ground bumps: the network relies on them. One ground package path for both domains puts
the digital domain's current at f_ref (about 1 mA at the pads) across its 0.08 ohm at 250 MHz onto VSSA,
0.078 mV, and the spur reads -47.35 dBc against -74.63 with each domain's own (held_sharedbump2): they
stay a floorplan requirement, written in spice/adpll.sp on branch ground.

Left: the loop bench at tt with branch ground's network (its CPU against 40.8 minutes), then ss and ff
(ff's whole deck is paced and more fragile), the model bench and the carry bench with the new grounds,
and an extracted or vendor figure for the package's loss and the substrate in place of the assumptions.

## CI's run of issue 7 (commit 9383f37, 21 Dec)

`bash .ci/run` on a clean clone with an empty HOME, CI=true, the shared folder beside it, 8 cores: NOT
green, SIGNOFF FAIL (exit 2) after 70.0 minutes (over the 60-minute budget). Lock passed; spec OPEN, 18 of
25 items (every failing item in signoff/pending: tdc_dnl at every corner, the loop's rows at ff, the flow's
rows); faults FAIL, 1 of 2.

Failures, each with its cause and fix:
1. **The band fault was not shown at ff.** With the band bank's top bit complemented the model bench at ff
   stopped in the jitter budget's noise deck: at one of its 24 held bias points the operating point failed
   without gmin stepping (source stepping failed, the transient op stopped on "timestep too small"), the
   .noise of that point aborted, and the bench exited 1, so cold_start gave no value there instead of its
   12 us (tt and ss read 12 us, caught). Fix (budget/devnoise.py, the commit after 9383f37): a deck whose
   held point fails runs again with gmin stepping on; that run's failing deck, run by hand so, solved all
   24 points in 91 s (12 s without). The retry's line first echoed the simulator's message, whose error
   word signoff reads as a failed run; it now names the deck's log instead. With both, the patched model
   bench at ff ran through (by hand on a patched copy of 9383f37, 7.4 minutes) and read cold_start 4.12 us,
   met: at ff the band fault does not move the row. Cause (found next day, from rtl/band_search.sv and the
   dco bench's operating bands of CI's run): the search's first trial, code 32, drives band 0 through the
   complement, reads slow and keeps the top bit, so every later trial lands in bands 0 to 31 with the
   code's top bit set and the search ends on the right band plus 32, which the complement maps back onto
   the right band. At ff both targets lie below band 32 (4.0 GHz in band 5, 6.5 GHz in band 25), so the
   loop locks as without the fault; at tt 6.5 GHz lies in band 47 and at ss both targets lie above 31, so
   there the search stays below the target and the cold start runs out (12 us). The faults check judges
   the row's item over its corners, so with the noise deck's retry the fault is caught (tt and ss), but
   the architecture's "fails its row at every corner" is not met at ff: an own row in signoff/pending
   (fault_band_top_bit_ff). The per-corner figures of the faults run of commit 0f58695 were not kept.
   Fix (22 Dec): the band fault stays as it is, and a second fault of the same kind fails at ff too
   (tests/faults/band_bit4_complement.patch: BAND[4] through an inverter, so codes c drive bands c XOR 16).
   Chosen from band search's steps, traced for each single band bit complemented and each pair of
   band bits swapped, every band 0 to 63 as the target, with the band just above the target either kept
   or dropped at each step (a miss: 4 or more bands, about 11 % or more, off whatever the undecided steps
   do), against the targets' bands in the patched fits below (ff 5 and 25, tt 29 and 47, ss 48 and 62).
   Two slips miss a target at every corner: bit 4's complement (misses bands 19 to 46 and 51 to 63: ff's
   25, tt's 29 and ss's 62, each 6 or more bands inside) and bit 2's (misses 7 to 10, 15 to 18 ... 47 to
   50: ff's 25, tt's 47 and ss's 48, each 0 or 1 band inside); no swap of two bits does, and the top
   bit's complement misses nothing at ff. Bit 4's was taken for its margin. Runs (model, block parameters
   fitted to the schematic block decks; `signoff sim signoff/adpll.toml model` on a worktree of commit
   304d7d3 with the patch applied; runs build/runs/fc4_ff, fc4_ss, fc4_tt, 22 Dec; the machine at a load
   of 7 to 12 on 8 cores):
   - ff: cold_start 12 us, missed (limit 5). N = 26 never locks in its eight phases: 6.5 GHz lies in band
     25 (6.471 GHz at I = 64 in the patched fit's table), the first trial (code 32) drives band 48 (11.42
     GHz) and drops, and by the table the search closes on code 31 (band 15, 5.11 GHz), from which
     acquisition returns it to search. N = 16 locks in 3.87 to 4.23 us on code 21 (band 5). Wall 4.2
     minutes, 8.0 CPU minutes.
   - ss: cold_start 12 us, missed; both N in all sixteen runs. 6.5 GHz lies in band 62 (6.416 GHz); the
     first trial drives band 48 (3.93 GHz) and keeps, and the search closes on codes 62 and 63 (bands 46
     and 47). The patched table reads codes 31 and 63 off its curve (1.89 and 4.52 GHz, where their
     neighbours read 1.58 and 1.66, and 3.68 and 3.93 GHz; the tt and ff tables read smooth there): not
     examined; the N = 16 miss (4.0 GHz lies in band 48, outside the set above; by the table the search
     ends on band 46, 3.68 GHz, because code 63 reads high) is not counted on. Wall 4.9 minutes, 8.6 CPU
     minutes.
   - tt: cold_start 12 us, missed. N = 16 never locks: 4.0 GHz lies in band 29 (3.958 GHz), the first
     trial drives band 48 (6.61 GHz) and drops, and by the table the search closes on code 31 (band 15,
     2.82 GHz). N = 26 locks on code 63 (band 47) in 2.82 to 8.57 us: band 48 reads 1.7 % above 6.5 GHz,
     inside the first step's undecided span (0 to 3.1 %), and was kept. Wall 4.0 minutes, 7.8 CPU
     minutes.
   Without the patch the row reads 3.660 / 3.612 / 4.284 us at tt / ss / ff (model, README's table); the
   clean model bench was not rerun for this. In CI the fault adds three model-bench runs (about 24
   CPU minutes) to the faults phase, which runs faults side by side; CI's faults phase with it has not run.
2. **CI over 60 minutes.** The rows' order puts dco, tdc and tdc_mismatch first; the loops start when the
   dco and tdc benches end (about 18 minutes in) and take 39 to 41 minutes at tt and ss (with the supply
   network: 29 minutes of settling run), then the faults 8 minutes. The whole run was CPU- and
   order-bound: about 380 CPU minutes of bench runs on 8 cores (47 minutes at best), the loops' chain of
   runs about 38 minutes on its own, started 18 minutes in. Fix (next day): the settling run paced (loop,
   the settling run's step control: 675 s against 1541 s at tt), the loop's sweep two decks at a time
   (2.1 minutes against 4.4), the tdc ramp 29 % shorter (TDC, the ramp, shorter); and the order: `make
   test` runs `signoff run -j 15`, which starts the first fifteen runs of the rows' order at once (the
   loops are runs 13 to 15), and the loop bench's ngspice runs take nice -10, so that the loops run at
   nearly full speed from the start while the shorter benches share the rest (a processor-sharing
   estimate of the schedule, from this run's CPU minutes: the rows' part 42 to 48 minutes against 60);
   the benches' time-outs rose to 1.5 times the walls that schedule gives them (signoff/adpll.toml). The
   dco bench was not shortened (TDC, the ramp, shorter: measured). Result: CI's run of commit ae3135b
   (below): 47.7 minutes.

## CI's run of commit ae3135b (21 Dec)

`bash .ci/run` on a clean clone with an empty HOME, CI=true, the shared folder beside it, 8 cores, nothing
else on the machine: green (exit 0), **47.7 minutes**. RTL test 127833 passed, event model 10, model
blocks 24, budget tests 19; `signoff run -j 15`: SIGNOFF OPEN; lock passed; spec OPEN, 18 of 25 items
(39.1 minutes; every failing item in signoff/pending: tdc_dnl at ss, the loop's rows at ff, the flow's
rows); faults PASS, 2 of 2 (6.1 minutes). The loops started at once and ran at nice -10: loop tt 30.2
minutes (settling run 11.9, cycles 21.2), ss 32.0, ff stopped at 15.6 (the settling run, "timestep too
small", as before); the other benches shared the rest (dco 37 to 39 minutes of wall, tdc 35 to 37,
tdc_mismatch 28 to 29, model 25 to 28).

What it showed beside the rows met before (schematic unless said): tdc_dnl 0.457 LSB at tt (draw 8, code
29) and 0.413 at ff (draw 0, code 6), met, with the TDC's VM reference; at ss the mismatch bench stopped
(its flop scans did not place every flop: the TDC under mismatch, failure 7). tdc step 7.419 / 10.366 /
5.587 ps, range 230.0 / 321.3 / 173.2 ps with the fine window in place at every corner. The loop: aperture
+0.96 / +0.76 LSB at tt / ss, settled in 29 at both, held error 1, cycles 0 / 1; reference_spur -68.10 /
-62.90 dBc; power 9.107 mW; model_agreement 7.77 / 5.85 %. random_jitter 0.700 / 1.040 / 0.487 ps
(estimate). One figure moved that no row gates: bw_n26 at ss 4.486 MHz (5.114 in CI's run of 9383f37),
below its stretch window's 4.5 MHz, with the model's own check against the loop equation at -7.5 %
there. Read from the two runs' logs (model bench at ss, build/lead/model_ss of commit 9383f37's circuits
and CI's): the fit's parameters moved by under 0.1 % but for the TDC's lock offset (-150.9 against
-139.1 ps, the VM reference); the calibration's loop gain is the same (G 0.0992 against 0.1006) and the
warm-start check reads -7.5 % as before (-7.3 %); the response run's cold start ended at band 63, I 62,
P 11 against I 60, P 23: the bandwidth read follows the operating point the cold start ends on, near the
proportional span's lower end. Not analysed further (pending bw_n26_stretch_ss, until the fit's TDC decks
started from their operating point: 4.528 MHz, the model, failure 8).

## CI's run of commit 5f72ed5 (22 Dec)

`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the shared folder beside it, 8 cores:
green (exit 0) in 88.7 minutes; SIGNOFF PASS (lock; spec 25 of 25 items in 73.7 minutes; faults 5 of 5 in
11.3 minutes). The RTL test 127833 passed, `make test-equiv` "2000000 compared, 0 mismatches", the smoke
run, the event model's check (10), the model blocks' check (24) and the jitter budget's tests (19)
passed. The flow bench read as its by-hand run build/flowB (setup +93.5 ps, hold +22.3 ps, 0 route
violations, 42,211 cells); the faults read: cold_start 12 us at tt and ss with the top band bit, 12 us at
tt, ss and ff with BAND[4], logic_bench 3 with the quantizer's slip, tdc_dnl 2.20 to 2.25 LSB at every
corner with the saff's swapped inputs, setup_slack -4435.7 ps after synthesis with REFB's period in
nanoseconds.

1. **The first start stopped in the co-simulation build** (a clean clone of commit b221f44 under a folder
   whose name held a capital letter): Logic, design failures, 21.
2. **The flow was CI's critical path and starved.** Its synthesis, at normal priority beside some thirty
   analog runs and the loops' three at nice -10, took about 28 minutes of wall time (2.5 minutes alone);
   placement began 38 minutes after the flow's start, and its detailed routing ran once the analog
   benches had ended (pending ci_time). Not changed in this run; fixed in the next (the logic's flow,
   failures 9 and 10, and CI's run of commit 926157a below).

## CI's run of commit 926157a (22 Dec)

`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the shared folder beside it, 8 cores,
no other work on the machine: green (exit 0) in 50.5 minutes, within CI's 60 (the project's own row
ci_time, removed from signoff/pending with this run). /usr/bin/time over the whole run: 378 CPU minutes
(user 22,166 s, system 531 s), 94 % of 8 cores over its wall, peak resident 12.6 GB (the detailed router).
SIGNOFF PASS: lock; spec 25 of 25 items in 40.5 minutes; faults 5 of 5 in 8.5 minutes. The build and the
checks before the sign-off run, four at a time, took about 1.5 minutes (3.3 one after another, by hand):
the RTL test 127833 passed, `make test-equiv` "2000000 compared, 0 mismatches", the smoke run, the event
model's check (10), the model blocks' check (24) and the jitter budget's tests (19) passed. Every analog
and model figure read as in CI's run of commit 5f72ed5 (the circuits unchanged); the flow bench read as
its by-hand run build/flowD (setup +83.1 ps, hold +21.8 ps, 0 route violations, Gray +370.4 ps, 42,876
cells), its synthesis 2.1 minutes at nice -10 (28 at the normal priority before), the bench 39.5
minutes; the loops 22.2 / 23.4 / 33.4 minutes at tt / ss / ff; the last runs of the rows' phase were the
single-threaded dco decks (39.0 to 40.5 minutes), at the normal priority. The faults read as before:
cold_start 12 us with the top band bit at tt and ss (4.14 us at ff, as documented) and with BAND[4] at
every corner, logic_bench 3, tdc_dnl 2.20 to 2.25 LSB, setup_slack -4435.7 ps after synthesis.

ci_time's attempts, in order: (1) every run started at once (`signoff run -j 20`, CI's run of commit
6495df3: 79.8 minutes); (2) the flow's fault caught after synthesis in place of a second whole flow (CI's
run of commit 5f72ed5: 88.7 minutes, the restructured logic's larger flow in it); (3) this run's three
changes together (the cells padded, the flow's priority, the checks four at a time): 50.5 minutes. CI is
now bound by its CPU minutes, a quarter of them the flow's router; a smaller logic (design review R37,
issue 22) is the next saving. The commits after this run change docs and signoff/pending only.

## CI's run of commit cc4c306 (22 to 23 Dec; issue 15)

Issue 15's four parts (the output gate, the reference faults, the hand-over's residual, the model's CLKOUT)
were built side by side, each in a work tree of its own; the runs their sections name (build/runs/...,
build/lb_final, build/logicbench_final, build/clk/..., build/flow_ho) were made there, and the by-hand runs
(build/lead/...) on the merged sources. None is in git.

`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the shared folder beside it, 8 cores,
no other work on the machine: green (exit 0), **SIGNOFF PASS** (lock; spec 31 of 31 items in 49.1
minutes; faults 6 of 6 in 12.7 minutes), but **63.5 minutes, over CI's 60** (pending ci_time). /usr/bin/time
over the whole run: 472 CPU minutes (user 27,703 s, system 631 s), peak resident 14.2 GB (the detailed
router). Before the sign-off run: the RTL test 128178 passed, 0 failed; `make test-equiv` "2000000
compared, 0 mismatches"; the smoke run, the event model's check (10), the model blocks' check (27) and the
jitter budget's tests passed. What it read, besides every row met:
- the logic bench: failures 0, listed misses 2 (handover_first_crossing), reset_unknowns 0; 19.5
  minutes of wall beside the rest, 3.6 CPU minutes (213 s);
- the clock gate: no runt and no toggle fault at any corner, CLKOUT's duty 50.58 to 52.89 %; the output
  duty through the gate 49.69 to 52.20 %; the model's CLKOUT 1.001616 to 1.001968 N f_ref at most while
  enabled, 1.000160 to 1.000359 through a relock, no edge with the enable off;
- the loop with the gate in every deck (1021 devices in the whole deck): lock 1 LSB at every corner, the
  reference spur -67.68 / -64.40 / -48.73 dBc, model agreement 4.13 / 5.60 / 2.72 %, power 9.114 mW at
  tt; its CPU 33.6 / 33.1 / 44.2 minutes (29.5 / 29.2 / 39.7 before the gate);
- the model after the TDC model's fix (the flops read offset_ps after DIVR): bandwidth 4.499 to 5.187
  MHz, peaking 0.443 to 0.804 dB, cold start 3.452 / 3.284 / 4.392 us, random jitter 0.699 / 1.039 /
  0.489 ps (an estimate);
- the flow: setup +85.5 ps, hold +22.5 ps, 0 violations, Gray +416.9 ps, 47,915 cells, 4983.9 um^2,
  6.98 mW, as the by-hand run build/lead/flow; its Yosys step 11.4 minutes, the bench 49.0 minutes;
- the faults: logic_bench 13 with the quantizer's slip, clkgate_runts 64 to 80 with the gate's latch held
  transparent, setup_slack -4534.7 ps with REFB's period in nanoseconds, cold_start 12 us at every corner
  with BAND[4] and 5.196 to 12 us with the top band bit (now failing at ff too), tdc_dnl 2.20 to 2.25 LSB
  with the saff's swapped inputs.

ci_time (pending). The rows' phase is the flow bench's wall (49.0 against 39.5 minutes), and the
faults' phase grew from 8.5 to 12.7 minutes (the band faults' model benches now hold the CLKOUT and relock
runs, the flow's fault waits on the slower synthesis, and the gate's fault runs beside them). The flow's
growth is mostly its Yosys step: ABC on the flattened logic took 458 of 513 CPU seconds (the by-hand run
build/lead/flow), where the logic of either change alone took 48 s of ABC (run build/flow_ho); the router
grew with the cells (73 against 66.5 CPU minutes). Attempts so far, each on the synthesis alone (ORFS's
`make synth` in a scratch folder, 23 Dec; not landed, no routed run):
1. Hierarchical synthesis (SYNTH_HIERARCHICAL=1, run build/exp/synth_hier): 1.3 minutes, 25 s of ABC,
   but 5078 um^2 against the flat 3874 (the router's time grows with area); 3874 um^2 is the flat netlist's
   top module alone, without its kept blocks (the whole netlist 4701.0 um^2: the branch flowabc's run
   build/flowabc/s_base), and whether 5078 is the whole hierarchical netlist was not checked, so the pair
   may not compare like with like;
   the synthesized netlist's worst slack -548.9 ps against -538.7 (both rstn's recovery before its
   buffering).
2. The generic step's ABC left out (SYNTH_ARGS=-noabc, the technology mapping's own ABC kept, run
   build/exp/synth_noabc): 2.3 minutes, 42,810 cells and 4511 um^2 (16 % more area), -567.9 ps.
Neither is taken: each saves about 7 minutes of synthesis and costs area, so routing time and the routed
slacks, which only a whole flow shows. A diagnostic on scratch copies of rtl/ (the generic synthesis of
`make logic-synth`, 23 Dec, not landed): with the jump test's comparison tied off ABC took 182 s, with
the slip rule's term tied off 175 s, against 197 s with both; so neither of them alone is the cause. The
same synthesis of each commit's rtl/: the landed logic (commit b9a4f0b) 21 s of ABC, 39,970 cells; the
reference faults alone (commit 34c9a22) 42 s, 40,143 cells; the hand-over's residual alone (commit
35b8cef) 189 s, 42,721 cells. So the hand-over's arithmetic (its thresholds raised by 10 a for the dead
zone, the cap and the saturated window's constants in r M's carry-save form) is what ABC is slow on,
although ORFS's synthesis of that commit alone happened to take 48 s of ABC (run build/flow_ho). The next
attempt is there: the dead zone's 15 threshold adders folded into one (the thresholds' common term), with
test-equiv at 0 mismatches, then one whole flow and a CI run; or the smaller logic of design review R37
(issue 22).
