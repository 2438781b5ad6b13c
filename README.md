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
blocks, ports and budgets and its reviews are the project's design documents. The logic that ships
(`rtl/`), the real-number model fitted at each corner (`model/`, `benches/model.py`), the logic bench and
the loop in CI at every corner came with the earlier issues. This landing (issue 7, margins) adds the
supply network of design review R17 (`spice/adpll.sp`: the DCO and output buffer on a domain of their
own, the rest and the logic's REFB-edge load on a second, each with package, grid and decoupling) in
every loop deck, the DCO's supply pushing, the largest spur at any offset, the TDC under mismatch
(`benches/tdc_mismatch.py`, `make tdc-ramp-seed`), the jitter budget (`budget/`, an estimate, in the
model bench at every corner, with its tests on known spectra), the output duty row (R22) with the output
buffer's fix, and the margins target (`make margins`, every wire load doubled, `docs/margins.md`). The
logic's flow and the datasheet (issue 8) come later; every row not met or not built stands in
`signoff/pending`.

## Results

"Schematic": transistor netlists of the leaf cells, wire loads of 0.15 fF a net, nothing extracted (no
analog block is drawn on this kit). "Model": the real-number SystemVerilog block models around the
shipped RTL, with block parameters fitted at the corner to short schematic block decks. No jitter figure
is given: ngspice's devices are silent in transient, and the jitter budget (an estimate from
sensitivities and device noise) is not built yet; the spurs below are deterministic figures of noiseless
runs. Every figure in the table is from CI's sign-off run of commit 0f58695 (20 Dec, a clean clone with an
empty HOME, 8 cores; below) unless the row says otherwise.

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| dco_low_end: lowest DCO frequency | <= 3.8 GHz | 1.828 GHz | 1.054 GHz | 3.344 GHz | schematic, dco bench |
| dco_high_end: highest DCO frequency | >= 6.7 GHz | 11.84 GHz | 7.286 GHz | 18.99 GHz | schematic, dco bench |
| band_overlap: least adjacent-band overlap | >= 25 % | 43.97 % | 42.22 % | 40.08 % | schematic, dco bench |
| tdc_step: mean TDC step | <= 14 ps | 7.524 ps | 10.513 ps | 5.669 ps | schematic, tdc bench |
| tdc_range: span before saturation | >= 150 ps | 233.3 ps | 325.9 ps | 175.7 ps | schematic, tdc bench |
| tdc_dnl: DNL under mismatch, ten seeds | <= 0.5 LSB | not built (issue 7) | - | - | pending |
| bw_n16: bandwidth after calibration, N = 16 | 4 to 6 MHz | 5.283 MHz | 5.090 MHz | 5.028 MHz | model (fitted at the corner), model bench |
| bw_n26: the same, N = 26 | 4 to 6 MHz | 5.127 MHz | 4.730 MHz | 5.110 MHz | model, model bench |
| peaking_n16 | <= 2 dB | 0.705 dB | 0.726 dB | 0.755 dB | model, model bench |
| peaking_n26 | <= 2 dB | 0.721 dB | 0.776 dB | 0.704 dB | model, model bench |
| bandwidth, stretch window 4.5 to 5.5 MHz (gates nothing) | 4.5 to 5.5 MHz | met | met | met | model, model bench |
| cold_start: to within +-2 LSB, worst of N = 16, 26 and eight start phases | <= 5 us | 3.556 us | 3.144 us | 4.116 us | model, model bench |
| calibrated loop gain's error at N = 16 / 26 (design review R12) | plan: +-8 % | +3.4 / +2.2 % | +2.8 / -2.0 % | +5.9 / +2.1 % | model, model bench |
| random_jitter (estimate) | <= 5 ps | not built (issue 7) | - | - | pending |
| lock_typical: largest code error in the held windows | <= 2 LSB | 1 LSB (settle: 1 over 32 held cycles, settled in 29; cycles: 1 over 10): margin 1 LSB | - | - | schematic, loop bench (the two runs) |
| lock_every_corner: the same at every corner | <= 2 LSB | 1 LSB | 1 LSB (settle: 1, settled in 29; cycles: 1) | not measured: the transistor runs stop on "timestep too small" (pending; four attempts recorded, best figure of attempt 4 in `signoff/pending`) | schematic, loop bench (the two runs) |
| reference_spur at 6.5 GHz in lock | <= -32 dBc | -64.54 dBc | -64.07 dBc | not measured (pending) | schematic, transistor cycles, ideal supply |
| power: supply power in lock at 6.5 GHz | <= 32 mW | 8.781 mW | (5.565 mW) | - | schematic, transistor cycles' held window |
| model_agreement: model against transistors, response to a 12-step reference phase step | <= 20 % | 4.70 % | 3.44 % | not measured (pending) | model against schematic, loop bench |
| logic_bench: failed checks around the model (ss and ff block parameters) | 0 | 0 (32 cases) | - | - | RTL around the model, logic bench |
| reset_test: unknown output bits after reset | 0 | 0 | - | - | RTL in Icarus, logic bench |
| setup_slack, hold_slack, route_violations | see limits | not built (issue 8) | - | - | pending |
| retime_setup_margin (project's own) | >= 10 ps | 59.4 ps | 47.5 ps | 64.5 ps | schematic, div bench, N = 16, 22, 26 |
| retime_hold_margin (project's own) | >= 10 ps | 72.1 ps | 75.5 ps | 71.7 ps | schematic, div bench |
| loop deck size (design review R13) | plan: about 1100 | 985 transistors in the whole deck, 724 in the settling deck | - | - | counted by the loop bench |

The operating codes (dco bench, R16): 6.5 GHz at band 47, I 65 at tt (kp 0.906, ki 6.315 MHz), band 62,
I 71 at ss (1.402, 8.790), band 25, I 51 at ff (0.511, 3.734); 4.0 GHz at band 29, I 67 at tt (0.366,
2.641), 48, 71 at ss (0.637, 4.310), 5, 69 at ff (0.234, 1.738). The loop bench's own sweep at its codes
and the gains it writes: tt band 47, I 67, kp 0.887, ki 6.386 MHz, a 1.405, K_I/K_P 7.203, KB_I 31; ss band
62, I 72, kp 1.387, ki 8.890 MHz, a 1.239, K_I/K_P 6.412, KB_I 25. The transistor cycles at tt and ss read
26 DCO periods between the DIVR edges in every held cycle, -11 at the reference step (aimed -12, within
1 LSB) and a correction of the right sign; f_out 6.49898 and 6.49828 GHz over the held window.

The loop in CI: the specification's two runs at every corner (the whole transistor loop takes 80 to 100
CPU minutes a corner, over the specification's 30: design review R19). Both start from the bench's own
DCO sweep in the loop's deck and a pre-run of the whole deck held in its preset; REF is placed with the
sense-amp flops' aperture measured at the corner. The logic is the shipped one in its warm start (the
registers written through its port, CTRL = EN, PRESET, GAIN_OVR), with the gains that its calibration
would set from the bench's own measurements (a = G / (k_P P_T), b = a G / 8, K_I/K_P and the band step in
I codes from the steps at the operating codes):

- **settle** (the settling run): the reference buffer, the TDC and the code buffers as transistors (724
  devices); the oscillator, divider and retime flop as one event-driven model (`model/evt_blocks.sp`)
  fitted at the corner; from a phase step of 12 TDC steps at the first update until the error has stayed
  within 2 LSB for 16 cycles, then 32 held cycles;
- **cycles**: the whole transistor deck (985 devices) started in lock, ten held cycles (26 DCO periods
  between the DIVR edges in each), then REF's edges 12 TDC steps later for ten more; the DIVR-to-REF
  edge-time error of each update against the model's step case from the same codes and gains
  (model_agreement, step_err_pct: the largest gap while the model's error exceeds 2 LSB, as a share of
  the step).

The whole transistor loop (`make`, run loop_tt, tt, schematic, every block transistors, the shipped logic
of commit 0a46565 in a clone, 20 Dec; the logic's later changes act only in acquisition, calibration and
hand-overs, none of which this warm-start run reaches): REF placed for 12 TDC steps at the first update
read 12 there, the error settled (16 quiet cycles) in 31 cycles and held within 1 LSB over 32 held cycles
(margin 1 LSB to the row's 2): code_err_lsb 1, spur -83.93 dBc, 8.782 mW, 6.50025 GHz at CLKOUT over the
held window; P came down from 27 to 12 with I held at 67; 63.9 minutes, 63.2 CPU minutes. Plot:
`docs/lock_transient_tt.png`.

The model (`benches/model.py`): bandwidth and peaking after the model's own calibration, from REF phase
modulated by sines (0.5 to 15 MHz, 4 TDC steps, with 1 TDC step rms of reference jitter as a dither);
cold start as the worst of N = 16 and 26 and eight start phases across the reference period, from the
CTRL = EN write to the first of 16 updates within 2 LSB. The logic bench (`benches/logic.py`): 16 cases at
the fitted ss and ff block parameters (`tests/cases/model_params_ss.txt`, `_ff.txt`, each naming its run):
cold start at N = 16, 20, 26, a calibration that can't succeed, gains written while locked, NSEL out of
range, the reference stopping and coming back, a temperature ramp of -40 to 125 C and back through band
hand-overs, Q changing at REFB's edge in acquisition, and on every update the dual path's invariant and
the filter's equations; the reset test in Icarus. By hand at tt, ss and ff together (run
build/lead/logicbench_all, 20 Dec): 48 cases, failures 0, reset_unknowns 0.

Design review R20, the code buffers (`make carry`, schematic, runs carry_* of 20 Dec): the band bits now
switch within 1.6 ps of each other at every corner (100 to 233 ps with one size); a band step across a
carry still moves the phase by 2.1 to 4.6 TDC steps at tt (one size: up to 23.8), from the band bank's own
switched capacitors (pending band_switch_kick).

### CI and bench wall times

CI's run of commit 0f58695 (`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the
shared folder beside it, 20 Dec, 8 cores, no other work on the machine): green, 39.7 minutes in all; the
RTL test 127833 passed, 0 failed; the co-simulation smoke run passed; the event model's check 10 passed,
0 failed; the model blocks' check 24 passed, 0 failed; `signoff run` SIGNOFF OPEN, every item not met in
`signoff/pending` (spec: 16 of 24 items passed, 34.3 minutes; faults: 2 of 2 caught, 3.8 minutes; lock:
passed).

| bench | wall time a corner (CI's run) | CPU minutes a corner | notes |
|---|---|---|---|
| loop (the two runs and the model's step case) | 27.4 min at tt, 27.0 at ss; about 15 at ff (stops) | 43.1 at tt, 41.8 at ss (the bench's own count) | two ngspice threads side by side (settle 19.8 min, cycles 17.5 min at tt) |
| model (block decks, fit, model runs) | 3.9 min at tt, 4.4 at ss, 3.4 at ff | about 4 (block decks, two threads) plus 0.5 to 0.7 (model runs) | the fit's decks take 3.1 to 4.2 min |
| dco | 13 to 15 min | about the same (one thread) | with R16's second run |
| tdc | 13 to 18 min | about the same | |
| div | about 2 min | about the same | |
| logic (no corners) | 1.0 min | 1.6 | the Verilator build about 26 s of it |
| faults (the model bench at three corners with the band fault, the logic bench with the quantizer fault) | 3.8 min | about 13 | run after the rows |
| whole transistor loop (`make`) | 63.9 min at tt (run loop_tt, by hand, shared machine) | 63.2 | not in CI |

Signoff ran eight benches at once on the 8 cores (the loop's two threads each), so the loop at tt and ss
set CI's length; CI needs about 230 CPU minutes in all (about two hours on a machine of two cores).

Not rerun in this issue: the dual-path run (`make dualpath`, `docs/dual_path_tt.png`: the first landing's
logic and gains) and the behavioural loop (`make behav`).

## Commands

    make          # the whole closed loop on transistors at tt (6.5 GHz) from the 12-step phase error to
                  # 32 held cycles, and its lock transient, docs/lock_transient_tt.png (about 75 minutes, one ngspice thread)
    make test     # what CI runs: builds everything from source, the RTL test, the co-simulation smoke
                  # run, the event-driven model's check, the real-number block models' check, the jitter
                  # budget's tests on known spectra, then `signoff run signoff/adpll.toml`, whole (with
                  # its two faults), and prints signoff/pending

Both install what they need on a fresh machine (`make setup`: the Python packages numpy, scipy and
matplotlib; `.ci/run` adds the Debian packages make, g++ and patch). Other targets: `make behav` (the
behavioural loop, a design step that never stands in sign-off), `make dualpath` (the dual path at work),
`make loop-full CORNER=ss` (the whole transistor loop at another corner, over an hour), `make test-evt`
(the event-driven oscillator, divider and retime against their equation), `make model` and `make
test-model` (the real-number model and its blocks' check), `make logic-bench` (the logic bench by hand),
`make reset-test`, `make test-rtl`, `make test-gate`, `make logic-synth`, `make carry` (the code buffers'
skew and the band carries on transistors, about 40 minutes), `make margins` (dco, tdc, div, model and loop
at every corner with every wire load doubled, beside the nominal figures of the last `signoff run`;
writes `docs/margins.md`; about 330 CPU minutes), `make tdc-ramp-seed` (the TDC's full ramp on one
mismatch draw at tt against the mismatch bench's sum, about 15 minutes on two cores), `make test-budget`
(the jitter budget's tests) and `make jitter-plot RUN=<model bench run folder>` (the generator of
`docs/phase_noise_by_source.png`).

The project needs the tested sign-off command `signoff` (on this kind of machine at /opt/signoff):
`make test` ends with `signoff run signoff/adpll.toml`, and only a run whose last line is
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Files

`cells/` leaf schematics and the project's device symbols, `spice/` the levels above (tdc, dco, div) and
the top level (adpll), `rtl/` the shipped logic (one module a file) and its co-simulation wrapper,
`benches/` the decks and the script benches (loop, model and its fit, logic, carry, tdc_mismatch, margins),
`budget/` the jitter budget and its tests, `model/` the
real-number block models and the model's driver, the behavioural stand-ins of the behavioural loop and
the event-driven oscillator, divider and retime of the settling run, `signoff/` the configuration, the
copied limits and `pending`, `tests/` the RTL tests, the cases (fitted block parameters, smoke and check
decks) and the fault patches (`tests/faults/`), `docs/` the design notes, the review table with the second
review's cases (`docs/review.md`, `docs/design_review.rst`) and the plots.
