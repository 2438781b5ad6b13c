# ADPLL core clock IP

An integer-N all-digital PLL, the core clock of a many-core accelerator: 4.0 to 6.5 GHz from a 250 MHz
reference (N = 16 to 26), on ASAP7 low-threshold FinFETs at 0.7 V, designed at transistor level
(xschem leaf cells, hand-written SPICE above them, ngspice 45), with its logic in synthesisable
SystemVerilog co-simulated through d_cosim with Verilator. Its control is dual-path: the filter's
proportional output drives a small proportional bank directly through a limiter of +-15 codes, and a
three-level quantizer at that limiter's boundary steps the integral bank, so the loop gain and bandwidth
stay put as the integral code wanders.

```
REF_IN -> refbuf --REF--> tdc (32-stage line, 32 sense-amp flops on DIVR) --Q[31:0]--> logic (REFB)
                  \-REFB------------------------------------------------------------->  decode, filter,
                                                                                         limiter -> P
  DIVR <- retime <- div (4 x TSPC 2/3, N = 16 + NSEL) <- dco (3-stage ring,  <-- BAND, I, P (code buffers)
                                                          band/I/P banks) --> outbuf --> CLKOUT (20 fF)
```

The specification is the product's (its rows are locked in `signoff/adpll.limits.toml`); the plan of
blocks, ports and budgets and its reviews are the project's design documents. This landing closes the
first issue: the whole loop on transistors (the top level `spice/adpll.sp`), locking at 6.5 GHz at the
typical corner, with the specification's two runs standing in for the whole transistor loop in CI at
every corner. The sequencer, band search, calibration, lock detection, registers, the real-number model,
the jitter budget and the logic's flow come later; every row not met or not built stands in
`signoff/pending`.

## Results

"Schematic": transistor netlists of the leaf cells, wire loads of 0.15 fF a net, nothing extracted (no
analog block is drawn on this kit). No figure here is the model's: the model is not built yet. No
jitter figure is given: ngspice's devices are silent in transient, and the jitter budget (an estimate
from sensitivities and device noise) is not built yet; the spur below is a deterministic figure of a
noiseless run. Runs of 20 Dec 2026 named in each row: the block benches from CI's sign-off run of
commit 8875f96 (their cells are unchanged since), the loop from the loop bench's runs by hand
(`benches/loop.py --corner C --out build/runs/tworun_C`, three or four runs sharing the 8 cores), with
the loop bench of this landing before four later changes that touch none of its simulations at tt and
ss (the R15 checks that fail a run, the aperture run's repeat at 1 ps, the device count, and stopping one
run when the other fails).

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| dco_low_end: lowest DCO frequency | <= 3.8 GHz | 1.828 GHz | 1.054 GHz | 3.344 GHz | schematic, dco bench (CI, 8875f96) |
| dco_high_end: highest DCO frequency | >= 6.7 GHz | 11.84 GHz | 7.286 GHz | 18.99 GHz | schematic, dco bench (CI, 8875f96) |
| band_overlap: least adjacent-band overlap | >= 25 % | 43.96 % | 42.22 % | 40.08 % | schematic, dco bench (CI, 8875f96) |
| tdc_step: mean TDC step | <= 14 ps | 7.524 ps | 10.513 ps | 5.669 ps | schematic, tdc bench (CI, 8875f96) |
| tdc_range: span before saturation | >= 150 ps | 233.3 ps | 325.9 ps | 175.7 ps | schematic, tdc bench (CI, 8875f96) |
| lock_typical: largest code error in the held windows | <= 2 LSB | 1 LSB (settle: 1 over 32 held cycles, settled in 29; cycles: 0 over 10) | - | - | schematic, loop bench, run tworun_tt2 (the two runs) |
| lock_every_corner: the same at every corner | <= 2 LSB | 1 LSB (tworun_tt2) | 1 LSB (settle: 1, settled in 29; cycles: 1; run tworun_ss) | not measured: the transistor runs stop on "timestep too small" (run tworun_ff; pending) | schematic, loop bench (the two runs) |
| reference_spur at 6.5 GHz in lock | <= -32 dBc | -94.9 dBc | -69.9 dBc | not measured | schematic, transistor cycles, 9 held cycles of CLKOUT, ideal supply (runs tworun_tt2, tworun_ss) |
| power: supply power in lock at 6.5 GHz | <= 32 mW | 8.78 mW | - | - | schematic, transistor cycles' held window (run tworun_tt2) |
| model_agreement | <= 20 % | not built (the model comes next) | - | - | - |
| loop deck size (design review R13) | plan: about 1100 | 985 transistors in the whole deck, 724 in the settling deck | - | - | counted by the loop bench from the netlists |
| retime_setup_margin (project's own) | >= 10 ps | 59.4 ps | 47.5 ps | 64.5 ps | schematic, div bench, N = 16, 22, 26 (CI, 8875f96) |
| retime_hold_margin (project's own) | >= 10 ps | 72.1 ps | 75.5 ps | 71.7 ps | schematic, div bench, N = 16, 22, 26 (CI, 8875f96) |

The loop in CI: the specification's two runs at every corner (the whole transistor loop takes 80 to 100
CPU minutes a corner, over the specification's 30: design review R19). Both start from the bench's own
DCO sweep in the loop's deck and a pre-run of the whole deck held in its preset, and REF is placed with
the sense-amp flops' aperture measured at the corner (+2.76 LSB at tt, +1.96 at ss):

- **settle** (the settling run): the reference buffer, the TDC and the code buffers as transistors (724
  devices); the oscillator, divider and retime flop as one event-driven model (`model/evt_blocks.sp`,
  XSPICE d_osc, d_fdiv and d_dff) fitted at the corner to the whole deck's frequency at the preset codes,
  the proportional, integral and band steps at the operating codes and the retime flop's delay and edge;
  from a phase step of 12 TDC steps at the first update (read: 12 at tt and ss) until the error has
  stayed within 2 LSB for 16 cycles, then 32 held cycles;
- **cycles**: the whole transistor deck (985 devices) started in lock, ten held cycles (26 DCO periods
  between the DIVR edges in every one at tt and ss; error 0 at tt, within 1 at ss), then REF's edges
  12 TDC steps later for ten more (read -12 at tt, -13 at ss; P falls below its held mean and the
  error shrinks: the correction's sign is right at both).

The whole transistor loop (`make`, run loop_tt, tt, schematic, every block transistors, the same code, 20 Dec): REF placed for 12 TDC steps at the first update
read 12 there, the error fell to 0 by cycle 21 and settled (16 quiet cycles) in 29 cycles, then held
within 1 LSB over 32 held cycles: code_err_lsb 1, spur -70.2 dBc, 8.78 mW, 6.50005 GHz at CLKOUT over the
held window; P came down from 28 to 11 with I held at 67 (no quantizer step). Plot:
`docs/lock_transient_tt.png`. The settling run of the two-run form settled in the same 29 cycles with
the same held error (run tworun_tt2).

The operating point (loop bench's sweep, schematic): 6.5 GHz at band 47, I = 67 at tt (kp 0.904 MHz, ki
6.37 MHz, K_I/K_P 7.04), band 62, I = 72 at ss (1.42 and 8.91 MHz, 6.25); the logic's gains follow tt's
steps at those codes (`rtl/logic.mk`: a = 1.35, b = 0.0169, KI_KP = 7.04; design review R16).

### CI and bench wall times

CI's run of commit 77b6032 (`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the
shared folder beside it, 20 Dec, 8 cores): green, 52.5 minutes in all; the RTL test 125660 passed, 0
failed; the event model's check 10 passed, 0 failed; `signoff run` SIGNOFF OPEN, every row not met in
`signoff/pending` (spec: 9 of 24 items passed, 43.2 minutes). Its loop figures at tt and ss are those of
runs tworun_tt2 and tworun_ss above, to the last digit (lock_typical 1 LSB, lock_every_corner 1 LSB at tt
and ss, reference spur -94.9 and -69.9 dBc, 8.78 mW); at ff the loop bench stopped as in run tworun_ff
(the settling run at 4.27 ns on "timestep too small"). Its block rows are those of the table (the cells
are unchanged).

| bench | wall time a corner (CI's run) | CPU minutes a corner | notes |
|---|---|---|---|
| loop (two runs) | 43 min at tt and at ss; 20 min at ff (stops) | 61 at tt, 59 at ss (the bench's own count) | two ngspice threads side by side (settle 30.5 min, cycles 26 min at tt) |
| dco | 21 to 25 min | about the same (one thread) | |
| tdc | 22 to 28 min | about the same | |
| div | about 5 min | about the same | |
| whole transistor loop (`make`) | 73 min at tt (run loop_tt, by hand, on a shared machine) | 73 | not in CI |

Signoff ran eight benches at once on the 8 cores, the loop's first (two threads each), so the loop at tt
and ss set CI's length; on a machine of two cores CI would need about 310 CPU minutes.

The dual path at work (run dualpath_tt, `make dualpath`, tt, schematic, every block transistors, 20 Dec,
the first landing's gains and cycle count): with the integral code preset 4 codes high and the
integrator beyond the limiter, P rode the limiter while the quantizer stepped I from 71 to 68, then P
came inside the limiter (P = 4) with q = 0 and I held; the error settled in 16 cycles within 1 LSB
(`docs/dual_path_tt.png`, docs/design-notes.md).

Not built yet, each in `signoff/pending`: the TDC's mismatch bench (tdc_dnl), the model (bandwidth,
peaking, cold start, model agreement), the jitter budget, the logic bench and reset test, the logic's
flow (slack, routing), the supply network (R17), the code buffers sized per bit (R20), the duty row
(R22), the spur at any offset (R23), the closed loop at ff (the transistor runs stop there), and the
four faults.

## Commands

    make          # the whole closed loop on transistors at tt (6.5 GHz) from the 12-step phase error to
                  # 32 held cycles, and its lock transient, docs/lock_transient_tt.png (about 75 minutes, one ngspice thread)
    make test     # what CI runs: builds everything from source, the RTL test, the co-simulation smoke
                  # run, the event-driven model's check, then `signoff run signoff/adpll.toml`, whole,
                  # and prints signoff/pending

Both install what they need on a fresh machine (`make setup`: the Python packages numpy, scipy and
matplotlib; `.ci/run` adds the Debian packages make, g++ and patch). Other targets: `make behav` (the
behavioural loop, a design step that never stands in sign-off), `make dualpath` (the dual path at work),
`make loop-full CORNER=ss` (the whole transistor loop at another corner, over an hour), `make test-evt`
(the event-driven oscillator, divider and retime against their equation).

The project needs the tested sign-off command `signoff` (on this kind of machine at /opt/signoff):
`make test` ends with `signoff run signoff/adpll.toml`, and only a run whose last line is
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Files

`cells/` leaf schematics and the project's device symbols, `spice/` the levels above (tdc, dco, div) and
the top level (adpll), `rtl/` the logic, `benches/` the decks and the loop bench, `model/` the
behavioural stand-ins of the behavioural loop and the event-driven oscillator, divider and retime of the
settling run, `signoff/` the configuration, the copied limits and `pending`, `tests/` the RTL test, the
smoke deck and the event model's check, `docs/` the design notes, the review table and the plots,
`docs/design_review.rst` the second review's cases.
