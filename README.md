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
blocks, ports and budgets and its review are the project's design documents. This landing is the first
one: the whole loop on transistors, locking at 6.5 GHz at the typical corner. The sequencer, band
search, calibration, lock detection, registers, the real-number model, the jitter budget and the logic's
flow come later; every row not met or not built stands in `signoff/pending`.

## Results

Figures of the sign-off run of CI (`signoff run signoff/adpll.toml`, whole, on a clean clone of commit
8875f96, 20 Dec 2026; the block benches at tt, ss and ff). "Schematic": transistor netlists of the leaf
cells, wire loads of 0.15 fF a net, nothing extracted (no analog block is drawn on this kit). No figure
here is the model's: the model is not built yet. No jitter figure is given: ngspice's devices are
silent in transient, and the jitter budget (an estimate from sensitivities and device noise) is not
built yet.

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| dco_low_end: lowest DCO frequency | <= 3.8 GHz | 1.828 GHz | 1.054 GHz | 3.344 GHz | schematic, dco bench |
| dco_high_end: highest DCO frequency | >= 6.7 GHz | 11.84 GHz | 7.286 GHz | 18.99 GHz | schematic, dco bench |
| band_overlap: least adjacent-band overlap | >= 25 % | 43.96 % | 42.22 % | 40.08 % | schematic, dco bench |
| tdc_step: mean TDC step | <= 14 ps | 7.524 ps | 10.513 ps | 5.669 ps | schematic, tdc bench |
| tdc_range: span before saturation | >= 150 ps | 233.3 ps | 325.9 ps | 175.7 ps | schematic, tdc bench |
| lock_typical: largest code error over 32 held cycles | <= 2 LSB | not measured in CI's run (see below); 1 LSB over 8 held cycles in run dualpath_tt | not run | not run | schematic, loop bench (whole transistor loop, logic in d_cosim) |
| power: supply power in lock at 6.5 GHz | <= 32 mW | 8.78 mW (run dualpath_tt, in lock) | - | - | schematic, loop bench |
| reference_spur at 6.5 GHz in lock | <= -32 dBc | -101.7 dBc over 8 held cycles (run dualpath_tt) | not run | not run | schematic, loop bench (noiseless run: a deterministic spur, not jitter) |
| loop deck size (design review R13) | plan: about 1100 | 985 | - | - | transistors of the loop deck, counted from its netlists |
| loop bench wall time (design review R13) | plan: 30 min a corner | over 60 min (CI run, stopped); 38 min for run dualpath_tt (24 cycles after closure) | - | - | one ngspice thread, 8 cores shared by the CI run's benches |
| retime_setup_margin (project's own) | >= 10 ps | 59.4 ps | 47.5 ps | 64.5 ps | schematic, div bench, N = 16, 22, 26 |
| retime_hold_margin (project's own) | >= 10 ps | 72.1 ps | 75.5 ps | 71.7 ps | schematic, div bench, N = 16, 22, 26 |

The loop bench at tt in CI's run (schematic, commit 8875f96): its own DCO sweep put 6.5 GHz at band 47,
I = 67 (proportional step 0.904 MHz there), and the closed loop ran from the phase step; the bench's
settle detector stopped the run every 4 cycles until about cycle 30 and then let it run to the end of the
held window, so the error had stayed within 2 LSB for 16 cycles. But the bench's own one-hour limit on a
single ngspice run stopped the simulation 10 minutes into the held window, so the run gave no figures
and `signoff run` ended SIGNOFF FAIL on lock_typical and power (no value). That limit is raised (the
bench's signoff time-out of 110 minutes is the bound now); the whole CI was not run again in this
session (it takes about 95 minutes). The figures in the table for tt come from run dualpath_tt (every
block transistors, tt, the same loop started with the integral code 4 codes off and no phase step, 8
held cycles; not the row's stimulus).

The dual path at work (run dualpath_tt, `make dualpath`, tt, schematic, every block transistors, 20 Dec):
with the integral code preset 4 codes high and the integrator beyond the limiter, P rode the limiter
while the quantizer stepped I from 71 to 68, then P came inside the limiter (P = 4) with q = 0 and I held;
the error settled in 16 cycles within 1 LSB (`docs/dual_path_tt.png`, docs/design-notes.md).

Not built yet, each in `signoff/pending`: the TDC's mismatch bench (tdc_dnl), the model (bandwidth,
peaking, cold start, model agreement), the jitter budget, the logic bench and reset test, the logic's
flow (slack, routing), the closed loop at ss and ff, and the four faults.

## Commands

    make          # the closed loop on transistors at tt (6.5 GHz) and its lock transient, docs/lock_transient_tt.png
    make test     # what CI runs: builds everything from source, the RTL test, the co-simulation
                  # smoke run, then `signoff run signoff/adpll.toml`, whole, and prints signoff/pending

Both install what they need on a fresh machine (`make setup`: the Python packages numpy, scipy and
matplotlib; `.ci/run` adds the Debian packages make, g++ and patch). Other targets: `make behav` (the
behavioural loop, a design step that never stands in sign-off), `make dualpath` (the dual path at work),
`make loop-full CORNER=ss` (the whole transistor loop at another corner, over an hour).

The project needs the tested sign-off command `signoff` (on this kind of machine at /opt/signoff):
`make test` ends with `signoff run signoff/adpll.toml`, and only a run whose last line is
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Files

`cells/` leaf schematics and the project's device symbols, `spice/` the levels above (tdc, dco, div),
`rtl/` the logic, `benches/` the decks and the loop bench, `model/` the behavioural stand-ins of the
behavioural loop, `signoff/` the configuration, the copied limits and `pending`, `tests/` the RTL test
and the smoke deck, `docs/` the design notes, the review table and the plots, `doc/` the second review's
cases.
