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
                                                          band/I/P banks) --> clkgate --> outbuf --> CLKOUT (20 fF)
                                                                                 ^ LOE (OUT_EN: LOCK or CTRL.OUT_ON)
```

The specification is the product's (its rows are locked in `signoff/adpll.limits.toml`); the plan of
blocks, ports and budgets and its reviews are the project's design documents. The logic that ships
(`rtl/`), the real-number model fitted at each corner (`model/`, `benches/model.py`), the logic bench and
the loop in CI at every corner came with the earlier issues. Issue 7 (margins) added the supply network
of design review R17 (`spice/adpll.sp`: the DCO and output buffer on a domain of their own, the rest and
the logic's REFB-edge load on a second, each with package, grid and decoupling) in every loop deck, the
DCO's supply pushing, the largest spur at any offset, the TDC under mismatch (`benches/tdc_mismatch.py`,
`make tdc-ramp-seed`), the jitter budget (`budget/`, an estimate, in the model bench at every corner, with
its tests on known spectra), the output duty row (R22) with the output buffer's fix, and the margins target
(`make margins`, every wire load doubled, `docs/margins.md`). The landing before closed issue 7's open
parts and the first of issue 13's (the TDC under mismatch at every corner, the loop at ff, the benches'
repairs). The landing before added the whole transistor loop run to its end at every corner (`make`,
`make loop-full`), `make`'s progress display, the logic through the stock OpenROAD flow (`flow/`, the
views an SoC team integrates) and the datasheet (`docs/datasheet.md`). The landing before this one added
the logic's timing restructure (behaviour kept cycle for cycle, `make test-equiv`), which meets setup at
the slow Liberty corner after routing, the flow's fault in CI (caught after synthesis), a second band
fault that fails cold_start at every corner, and recorded attempts on the project's own open rows. The
landing before this one brought CI within its hour: the flow's cells padded in placement (its router
converges in fewer costly passes), the flow at the loops' CPU priority, and the build and checks before
the sign-off run four at a time. This landing (issue 15) makes the logic see the reference's faults and
recover by itself, and gates the output until lock (design review R24 to R27): a watchdog clocked from
the DCO side that sees the reference stop (REF_LOST), one missing or extra reference edge taken as a slip
in lock, a loss of lock that returns to acquisition on the band it has, a hand-over correction that no
longer reads a reference phase step as frequency, and the output clock gate (cell `clkgate`, its bench at
every corner) in the top level and every loop deck, with CLKOUT's highest frequency while enabled as rows
of the project's own from the model (section Registers and states). Every row of the project's own not met or not built stands in `signoff/pending`.

The output clock gate (design review R27; cell `clkgate`, bench `clkgate`): CLKOUT is held low, once the supplies are
up, until the logic's out_en (LOCK or CTRL.OUT_ON) through a new port LOE, and opens and closes only while the DCO is
low (two DCO-clocked flops, a latch, a NOR); it sits in the top level and every loop deck. Runs by hand on
22 Dec (schematic): no runt across 64 enable changes at tt, ss and ff; the output duty through the gate and
the loop at tt (lock 1 LSB, spur -67.68 dBc, 9.114 mW, model agreement 4.13 %, run build/runs/loop_tt) met;
CI's run of commit cc4c306 ran the gate's bench and the loop with the gate at every corner, every row met
(below; design notes, the output clock gate).

## Results

"Schematic": transistor netlists of the leaf cells, wire loads of 0.15 fF a net, nothing extracted (no
analog block is drawn on this kit). "Model": the real-number SystemVerilog block models around the
shipped RTL, with block parameters fitted at the corner to short schematic block decks. Random jitter is
an estimate from simulated sensitivities and device noise (the jitter budget, `budget/`): ngspice's
devices are silent in transient, and no noiseless run's jitter is given as random jitter; the spurs below
are deterministic figures of noiseless runs. Every figure in the table is from CI's sign-off run of
commit c0f35b1 (23 Dec, a clean clone with an empty HOME, 8 cores; below) unless the row says otherwise.
Every loop deck carries the supply network of design review R17.

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| dco_low_end: lowest DCO frequency | <= 3.8 GHz | 1.828 GHz | 1.054 GHz | 3.344 GHz | schematic, dco bench (code buffers sized as in spice/adpll.sp) |
| dco_high_end: highest DCO frequency | >= 6.7 GHz | 11.84 GHz | 7.286 GHz | 18.99 GHz | schematic, dco bench |
| band_overlap: least adjacent-band overlap | >= 25 % | 43.98 % | 36.69 % | 40.00 % | schematic, dco bench (at ss its phase B reads about 1 % off under the ring's drift: design notes, DCO, failure 8) |
| DCO supply pushing at the 6.5 / 4.0 GHz codes (R17; no limit) | - | 16.32 / 10.32 MHz/mV | 15.03 / 10.16 | 15.23 / 9.71 | schematic, dco bench |
| tdc_step: mean TDC step | <= 14 ps | 7.588 ps | 10.547 ps | 5.766 ps | schematic, tdc bench (gear), the circuit of issue 28 (VM divider, clock buffer), CI's run of commit c0f35b1 (the by-hand runs build/lead/tdc_C read the same); under trap the same circuit read 7.413 / 10.36 ps at tt / ss (runs build/tdcfix/tdc_tt, tdc_ss) |
| tdc_range: span before saturation | >= 150 ps | 235.24 ps | 326.95 ps | 178.75 ps | schematic, tdc bench (CI's run of commit c0f35b1; under trap 229.81 / 321.17 ps at tt / ss) |
| tdc_dnl: worst DNL over ten draws of 12 mV on every TDC device | <= 0.5 LSB | 0.302 LSB (draw 4) | 0.292 LSB (draw 6) | 0.396 LSB (draw 6) | schematic, tdc_mismatch bench on the circuit of issue 28 (CI's run of commit c0f35b1; by hand 0.270 LSB at ss -40 C, 0.832 before the fix, runs build/tdcfix/mm_after_ss_m40, mm_before_ss_m40); the bench reads under the TDC's own thresholds (pending tdc_mismatch_ramp_agreement); CI's run of commit cc4c306 on the earlier circuit read 0.418 / 0.296 / 0.393 |
| tdc_dnl_thresholds: worst DNL from the TDC's own thresholds, draw 0 (project's own, issue 28) | <= 0.5 LSB | 0.1645 LSB | 0.2019 LSB | 0.1834 LSB | schematic, tdc_thresholds bench (CI's run of commit c0f35b1; at ss 0.344 before the fix, run build/tdcdirect/main_ss_d0); draws 1 to 9 pending (tdc_thresholds_coverage) |
| tdc_dnl_thresholds_cold: the same at ss and -40 C (project's own, issue 28) | <= 0.5 LSB | - | 0.2152 LSB | - | schematic, tdc_thresholds bench (CI's run of commit c0f35b1; 0.934 before the fix, run build/tdcdirect/main_ssm40_d0) |
| bw_n16: bandwidth after calibration, N = 16 | 4 to 6 MHz | 5.220 MHz | 4.978 MHz | 4.956 MHz | model (fitted at the corner on the circuit of issue 28, its TDC decks from their operating point under gear: model bench, CI's run of commit c0f35b1) |
| bw_n26: the same, N = 26 | 4 to 6 MHz | 4.991 MHz | 5.012 MHz | 5.165 MHz | model, model bench (the same runs) |
| peaking_n16 | <= 2 dB | 0.810 dB | 0.735 dB | 0.780 dB | model, model bench (the same runs) |
| peaking_n26 | <= 2 dB | 0.723 dB | 0.807 dB | 0.794 dB | model, model bench (the same runs) |
| bandwidth, stretch window 4.5 to 5.5 MHz (gates nothing) | 4.5 to 5.5 MHz | met | met | met | model, model bench (the same runs) |
| random_jitter, 10 kHz to 100 MHz at 6.5 GHz (estimate) | <= 5 ps (stretch 3.5) | 0.707 ps | 1.048 ps | 0.495 ps | model, jitter budget in the model bench (estimate from schematic sensitivities and device noise, CI's run of commit c0f35b1) |
| its terms: DCO / TDC quantization / proportional bank / refbuf, line and retime edges | plan 1.9 / 0.7 / 0.6 / 0.5 ps | 0.255 / 0.536 / 0.379 / 0.068 ps | 0.324 / 0.747 / 0.651 / 0.114 ps | 0.180 / 0.409 / 0.209 / 0.043 ps | the same (estimate) |
| free-running DCO L(1 MHz), 1/f^3 corner (estimate) | plan <= -84 dBc/Hz, <= 1 MHz | -98.3 dBc/Hz, 0.32 MHz | -96.4, 0.20 | -100.8, 0.51 | the same |
| cold_start: to within +-2 LSB, worst of N = 16, 26 and eight start phases | <= 5 us | 3.456 us | 3.292 us | 4.364 us | model, model bench (CI's run of commit c0f35b1) |
| calibrated loop gain's error at N = 16 / 26 (design review R12) | plan: +-8 % | +3.4 / -2.3 % | -2.0 / +3.1 % | +4.6 / +2.8 % | model, model bench (CI's run of commit c0f35b1) |
| lock_typical: largest code error in the held windows | <= 2 LSB | 1 LSB (settle: 1 over 32 held cycles, settled in 29; cycles: 0 over 10): margin 1 LSB | - | - | schematic, loop bench (the two runs, CI's run of commit c0f35b1) |
| lock_every_corner: the same at every corner | <= 2 LSB | 1 LSB | 1 LSB (settle: 1, settled in 29; cycles: 1) | 1 LSB (settle: 1, settled in 29; cycles: 1) | schematic, loop bench (the two runs, CI's run of commit c0f35b1, the clock gate in every deck; at ff the settling decks at chgtol 1e-16 and the whole deck paced at 1 ps in the flops' window: design notes, the loop at ff, attempt 6) |
| reference_spur at 6.5 GHz in lock, with the supply network | <= -32 dBc | -68.19 dBc | -70.52 dBc | -48.17 dBc (not the circuit's alone: pending spur_ff_pacer_bound) | schematic, loop bench, transistor cycles' held window, CLKOUT through the clock gate (CI's run of commit c0f35b1) |
| largest spur at any offset up to f_ref/2 (design review R23; no limit) | - | -33.61 dBc at 7.8 MHz (settling run's codes; transistor cycles -57.75 at 24.9 MHz) | -31.91 dBc at 24.9 MHz (transistor cycles; settling run's codes -44.37) | -41.51 dBc at 25.0 MHz (transistor cycles; settling run's codes -53.50) | schematic, CI's run of commit c0f35b1: the transistor cycles' 10 held cycles (25 MHz grid; its first bin holds the held window's phase wander: pending spur_any_window) and the settling run's 32 held cycles' codes through the fitted oscillator's steps (7.8 MHz grid) |
| supply ripple at f_ref, DCO rail / digital rail (R17) | - | 0.0006 / 0.366 mV (3.10 / 1.48 mV peak to peak) | 0.0002 / 0.303 mV (2.37 / 1.15) | 0.0001 / 0.337 mV (5.79 / 2.05) | schematic, transistor cycles (CI's run of commit c0f35b1) |
| power: supply power in lock at 6.5 GHz, at the pads | <= 32 mW | 9.128 mW (the logic's stated load 0.49 mW of it) | (5.904 mW) | (12.799 mW) | schematic, transistor cycles' held window, with the clock gate (CI's run of commit c0f35b1) |
| model_agreement: model against transistors, response to a 12-step reference phase step | <= 20 % | 4.87 % | 4.35 % | 2.16 % | model against schematic, loop bench (CI's run of commit c0f35b1) |
| logic_bench: failed checks around the model (ss and ff block parameters) | 0 | 0 (listed misses 2 in that run, 10 with the first crossings' check added after it, run build/lead/logic_final2; not counted: pending handover_first_crossing) | - | - | RTL around the model, logic bench, 92 case runs with the reference faults and the hand-over's cases (CI's run of commit cc4c306) |
| reset_test: unknown output bits after reset | 0 | 0 | - | - | RTL in Icarus, logic bench (CI's run of commit cc4c306) |
| setup_slack: worst setup slack, slow Liberty corner, 5 % derate | >= 0 ps | 85.5 ps | - | - | routed netlist, flow bench (CI's run of commit c0f35b1; CI's run of commit cc4c306 and the by-hand run build/lead/flow read the same) |
| hold_slack: worst hold slack, fast Liberty corner, 5 % derate | >= 0 ps | 22.5 ps | - | - | routed netlist, the same run |
| route_violations after detailed routing | 0 | 0 | - | - | routed layout, the same run |
| the logic routed (no limit) | - | 47,915 cells, 4983.9 um^2; 6.98 mW at 250 MHz (typical Liberty, stated activity: an estimate); the Gray crossing +416.9 ps under its 800 ps bound (all eight bits, from DIVR's clock) | - | - | routed netlist, the same run |
| retime_setup_margin (project's own) | >= 10 ps | 59.4 ps | 47.5 ps | 64.4 ps | schematic, div bench, N = 16, 22, 26 |
| retime_hold_margin (project's own) | >= 10 ps | 72.1 ps | 75.5 ps | 71.7 ps | schematic, div bench |
| output_duty at CLKOUT, 6.5 / 4.0 GHz codes (project's own, design review R22) | 45 to 55 % | 50.92 / 49.69 % | 52.20 / 49.86 % | 50.52 / 49.72 % | schematic, div bench (the real DCO through the enabled clock gate into the output buffer and the spine's 20 fF; by-hand runs build/runs/div_tt, _ss, _ff, 22 Dec; 50.27 / 49.26, 51.07 / 49.16, 50.09 / 49.43 % without the gate in CI's run of commit d778211) |
| clkgate_runts: runt pulses at CLKOUT across 64 enable changes (project's own, design review R27) | 0 | 0 | 0 | 0 | schematic, clkgate bench, CI's run of commit cc4c306 (the real DCO at its 6.5 GHz codes and at 7.7 GHz, at ss its top 7.26 GHz; EN through a code buffer; runs build/runs/clkgate_tt, _ss, _ff, by hand, 22 Dec) |
| clkgate_toggle_faults: enables or disables without whole pulses within 5 DCO periods (project's own) | 0 | 0 | 0 | 0 | the same runs |
| clkgate_duty: CLKOUT's duty through the gate, 6.5 GHz / top (project's own) | 45 to 55 % | 50.89 / 51.50 % | 52.16 / 52.89 % | 50.58 / 50.96 % | the same runs |
| clkout_fmax: CLKOUT's highest frequency while enabled over N f_ref, worst of N = 16 and 26, every model run from reset (project's own, design review R27) | <= 1.02 | 1.001892 | 1.001968 | 1.001616 | model, model bench with the clock gate's model (CI's run of commit cc4c306) |
| clkout_fmax_relock: the same through a relock after a 1 ns REF step in lock (project's own) | <= 1.02 | 1.000216 | 1.000359 | 1.000160 | model, the same runs |
| clkout_edges_off: CLKOUT's edges while LOCK is low and OUT_ON 0, after the gate's latency (project's own) | 0 | 0 | 0 | 0 | model, the same runs |
| loop deck size (design review R13) | plan: about 1100 | 1021 transistors in the whole deck (the logic's load 4, the clock gate 30 and its enable's code buffer 4; 987 before the gate in CI's run of commit d778211), 726 in the settling deck (refbuf, TDC, 19 code buffers, the logic's load) | - | - | counted by the loop bench from the netlists (devices, devices_settle; by-hand run build/runs/loop_tt, 22 Dec) |

The operating codes for 6.5 GHz, each from CI's run of commit d778211 (schematic). The dco bench (R16, its
operating-code phase on an ideal supply: op65_band, op65_i, kp_op65_mhz): band 47, I 66 at tt (kp 0.912
MHz), band 62, I 71 at ss (1.393), band 25, I 52 at ff (0.514); the same bench's band sweep, interpolated
(i_65, and kp_mhz over the proportional bank's whole span), reads I 67.7 / 72.9 / 53.8 and kp
0.956 / 1.464 / 0.547 MHz. The loop bench's own sweep in the loop's deck (the supply network, every block
loaded: preset_band, preset_i, kp_mhz) presets band 47, I 78 at tt (kp 0.921 MHz), band 63, I 53 at ss
(1.378) and band 25, I 72 at ff (0.515). At ss 6.5 GHz falls there in band 63, the top band, and the whole
deck read about 30 MHz off its preset, so the pre-run moved I and ran again (design notes, supply network
failures 5 and 6; I 53 is after the pre-run). The transistor cycles read 26 DCO periods between the DIVR
edges in every held cycle at every corner, -12 / -11 / -11 at the reference step (aimed -12) at tt / ss /
ff and a correction of the right sign; f_out 6.49943 / 6.49835 / 6.49954 GHz over the held window. The
flops' aperture reads +0.76 / +0.76 / +1.36 LSB in the settling deck and +0.63 / +0.63 / +1.63 LSB in the
whole deck (its own aperture run, which now places the transistor cycles).

Margins (`make margins`, `docs/margins.md`, every wire load doubled, schematic and model): at tt the DCO's
top falls 3.6 %, the band overlap from 44 to 37 %, the TDC step rises 26 % (7.52 to 9.47 ps), the bandwidth
moves +2.7 % at N = 16 and -4.1 % at N = 26 (5.154 to 4.945 MHz), the reference spur and code error hold,
the largest spur at any offset rises from -57.65 dBc at 24.9 MHz to -35.28 dBc at 7.8 MHz, and the power
rises 0.6 % (9.117 to 9.171 mW); at ss the tdc bench reads thermometer faults and the loop stopped at its
preset; at ff the model bench's noise deck and the loop stopped (pending margins_doubled_wire); those runs
are of commit 9383f37's circuits, before the TDC's VM reference (tdc_vm with 100 fF), and were not run
again. Jitter: `docs/phase_noise_by_source.png` (ss, the worst corner, run build/lead/model_ss;
`make jitter-plot`).

The loop in CI: the specification's two runs at every corner (the whole transistor loop takes 32 to 64 CPU
minutes a corner in the runs below, over the specification's 30: design review R19): the settling run (refbuf, TDC and code
buffers as transistors, with the logic's load 726 devices; the oscillator, divider and retime flop
event-driven, fitted at the corner; from a phase step of 12 TDC steps to 32 held cycles; its step control
paced where the transistors switch, 40 ps elsewhere; the settling decks at a charge tolerance of 1e-16 C,
from the sense-amp flop's node charges) and the whole transistor deck (987 devices) started in lock for ten
held cycles and ten after a reference step of 12 TDC steps (at ff, where its 3 ps step stops in the
divider, at 2 ps with a 1 ps pacer in the flops' window), compared with the model's step case
(model_agreement). The whole transistor loop (schematic, from the 12-step phase error, settled
when |e| <= 2 for 16 cycles, then 32 held cycles):

| run | corner | settled in | held error | spur | power | wall / CPU minutes |
|---|---|---|---|---|---|---|
| loop_tt (`make`, 21 Dec, a clone at commit 371084a: the circuits of df8bbaf, with the progress display) | tt | 31 cycles | 1 LSB | -64.40 dBc | 9.108 mW | 33.7 / 36.3 |
| loop_tt (`make`, 20 Dec, a clone at commit 0a46565, before the supply network) | tt | 31 cycles | 1 LSB | -83.93 dBc | 8.782 mW | 63.9 / 63.2 |
| loop_ss (`make loop-full CORNER=ss`, 21 Dec, a clone at commit df8bbaf) | ss | 31 cycles | 1 LSB | -67.46 dBc | 5.885 mW | 29.7 / 31.9 |
| loop_ff (`make loop-full CORNER=ff`, 21 Dec, a clone at commit df8bbaf; the whole deck paced) | ff | 31 cycles | 1 LSB | -51.50 dBc (the pacer's tone in it: pending spur_ff_pacer_bound) | 12.773 mW | 48.5 / 51.4 |

`docs/lock_transient_tt.png` is the run of 21 Dec's (the supply network in the deck). The three runs of 21
Dec shared the machine with each other, with the flow's runs and with helpers' benches.

### CI and bench wall times

CI's run of commit c0f35b1 (issues 28 and 29: the TDC's VM divider and clock buffer, the direct reading of
its thresholds at four crossings, gear in the tdc bench and the fit's TDC decks; `bash .ci/run` with CI=true
and an empty HOME, on a clean clone with the shared folder beside it read-only, 23 Dec, 8 cores, no other
work on the machine): **failed (exit 2) in 81.5 minutes**, 625.5 CPU minutes (user 36,850 s, system 683 s),
peak resident 14.2 GB. The RTL test 128178 passed, 0 failed; "2000000 compared, 0 mismatches"; the smoke run,
the event model's check (10) and the model blocks' check (27) passed. `signoff run -j 25`: **SIGNOFF FAIL**;
spec PASS, 33 of 33 items passed (66.6 minutes), its figures in the table above; faults FAIL, 5 of 6 caught
(13.4 minutes): band_bit4_complement failed cold_start at tt and ss (12 us) but its model bench at ff
stopped in a fit deck under trap, so the row had no value there (design notes, the model, failure 10).
The commit after it runs that deck again under gear where trap stops; by hand the fault's model bench at ff
then reads cold_start 12 us and the unfaulted bench at ff every row as before, and `signoff run --only faults`
(stopped during its clean baseline, no verdict) read cold_start 12 us at every corner with that fault; no CI run of it. Wall time a
corner (tt / ss / ff, from each run folder's first file to its last): loop 32.3 / 32.8 / 49.5, model 60.1 /
55.3 / 56.0, dco 65.7 / 65.0 / 66.6, tdc 64.1 / 65.9 / 63.2, tdc_mismatch 45.3 / 58.6 / 49.2, tdc_thresholds
58.1 / 61.5 / 53.4 and 60.6 at ss -40 C, div 51.2 / 47.9 / 53.2, clkgate 29.0 / 27.0 / 28.2 minutes; logic
26.8 and flow 66.0 minutes (its Yosys step about 12 minutes). The loops and the flow run at nice -10, so the
single-threaded dco and tdc decks at the normal priority ended last, with the flow. The loop bench's own
count: 42.3 / 41.0 / 56.3 CPU minutes. CI's run of the landing before it (commit 99c3f44) failed after 113
minutes: the fit's lock deck at ff stopped under trap (design notes, the model, failure 9).

CI's run of commit cc4c306 (issue 15: the reference faults and the output gate; `bash .ci/run` with
CI=true and an empty HOME, on a clean clone with the shared folder beside it, 22 to 23 Dec, 8 cores, no
other work on the machine): green (exit 0) in **63.5 minutes, over CI's 60** (pending ci_time), 472 CPU
minutes (user 27,703 s, system 631 s), peak resident 14.2 GB (the detailed router's). The build and checks
before the sign-off run: the RTL test 128178 passed, 0 failed; "2000000 compared, 0 mismatches"; the
smoke run, the event model's check (10), the model blocks' check (27) and the jitter budget's tests
passed. `signoff run -j 20`: **SIGNOFF PASS**; spec PASS, 31 of 31 items passed (49.1 minutes: the flow
bench's wall, 49.0, its Yosys step 11.4 minutes against 2.1 before); faults PASS, 6 of 6 caught (12.7
minutes: logic_bench 13 failures with the quantizer's slip; clkgate_runts 64 to 80 with the gate's latch
held transparent; setup_slack -4534.7 ps with REFB's period in nanoseconds; cold_start 12 us at every corner
with BAND[4], 5.196 to 12 us with the top band bit; tdc_dnl 2.20 to 2.25 LSB with the saff's swapped
inputs). Wall time a corner (tt / ss / ff, from each run folder's first file to its last): loop 22.5 /
22.8 / 34.5, model 39.0 / 34.0 / 34.7, dco 46.0 / 45.3 / 46.8, tdc 44.7 / 45.9 / 44.0, tdc_mismatch 30.4
/ 38.4 / 25.2, div 29.4 / 28.5 / 33.9, clkgate 14.7 / 12.9 / 15.2 minutes; logic 19.5 and flow 49.1
minutes; the faults 5.9 to 12.5 minutes each. The commits after it change docs and signoff/pending only.

CI's run of commit 926157a (`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the
shared folder beside it, 22 Dec, 8 cores, no other work on the machine): green (exit 0) in 50.5 minutes
(378 CPU minutes: /usr/bin/time over the whole run, user 22,166 s, system 531 s; peak resident 12.6 GB, the
detailed router's). The build and checks before the sign-off run took about 1.5 minutes: the RTL test
127833 passed, 0 failed; the logic's lock-step equivalence "2000000 compared, 0 mismatches"; the smoke
run, the event model's check (10), the model blocks' check (24) and the jitter budget's tests (19) passed.
`signoff run -j 20`: **SIGNOFF PASS** (lock, spec and faults passed); spec PASS, 25 of 25 items passed
(40.5 minutes; every analog and model figure as in CI's run of commit 5f72ed5, the circuits unchanged;
setup_slack +83.1 ps, hold_slack +21.8 ps, route_violations 0, the figures of the by-hand run build/flowD);
faults PASS, 5 of 5 caught (8.5 minutes: cold_start 12 us with the top band bit at tt and ss, with BAND[4]
at every corner; logic_bench 3 failures with the quantizer's slip; tdc_dnl 2.20 to 2.25 LSB with the
saff's swapped inputs; setup_slack -4435.7 ps after synthesis with REFB's period in nanoseconds). The
flow, at nice -10, finished its synthesis in 2.1 minutes, its router's passes as in build/flowD
(6,423, 702, 321, 16, 4, 4, 0 violations), and the bench in 39.5 minutes; the loops ended after 22 to 33
minutes and the single-threaded dco and tdc decks, at the normal priority, last (40.5 minutes). The commits after
it change docs and signoff/pending only.

CI's run of commit 5f72ed5 (`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the
shared folder beside it, 22 Dec, 8 cores): green (exit 0) in 88.7 minutes, over CI's 60 (then pending
ci_time; the fixes above). The RTL test 127833 passed, 0 failed; the logic's
lock-step equivalence "2000000 compared, 0 mismatches"; the smoke run passed; `signoff run -j 20`:
**SIGNOFF PASS** (lock, spec and faults passed); spec PASS, 25 of 25 items passed (73.7 minutes; setup_slack +93.5 ps, hold_slack +22.3
ps, route_violations 0, the routed figures equal to the flow bench's by-hand run build/flowB); faults PASS, 5 of 5 caught (11.3 minutes: the band fault at tt and ss, the
BAND[4] fault at tt, ss and ff, the quantizer fault, the saff fault at every corner, the flow's REFB
period in nanoseconds, -4435.7 ps after synthesis).
The flow bench was the last of the rows' runs: its synthesis ran at about 5 % of a core while the
analog benches and the loops (nice -10) held the cores, it reached placement 38 minutes after its start,
and its routing ran alone once the analog benches had ended (73.7 minutes of wall time, against its
100-minute time-out). The commits after it change docs and signoff/pending (design notes, datasheet,
review table, the loop at ff's attempts 8 and 9, the rows' texts), and flow/flow.py's timing template
(the same OpenROAD scripts: its synthesis check and sign-off sessions rerun by hand on build/flowB's
netlist and routed database read the same figures; no whole flow or CI run since).

CI's run of commit 6495df3 (`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the
shared folder beside it, 21 Dec, 8 cores): green (exit 0) in 79.8 minutes, over CI's 60 (then pending ci_time).
The RTL test 127833 passed, 0 failed; the smoke run passed; the event model's check 10 and the model
blocks' check 24 passed; `signoff run -j 20`: SIGNOFF OPEN; spec OPEN, 24 of 25 items passed (setup_slack,
-2290.9 ps, pending), 71.3 minutes, the flow bench the last to end (70.7 minutes of wall time beside the
rest, the analog benches at a higher priority); faults PASS, 3 of 3 (7.4 minutes). The loop, tdc,
tdc_mismatch and logic figures read as in the run below; the model rows as in README's table (VM's start
in the fit). The commits after it change docs, the layout's picture and signoff/pending (wording, and the
project's own row ci_time), and add a fourth fault, band_bit4_complement (the band bank's BAND[4]
complemented), which fails cold_start at tt, ss and ff where the band fault fails it at tt and ss only
(model bench on a patched copy, 12 us at each corner, 4.0 to 4.9 minutes of wall a corner, 22 Dec: design
notes, CI's run of issue 7, failure 1); no CI run has included it yet.

CI's run of commit d778211 (`bash .ci/run` with CI=true and an empty HOME, on a clean clone with the
shared folder beside it, 21 Dec, 8 cores, no other work on the machine): green (exit 0), 33.1 minutes in
all (234 CPU minutes). The RTL test 127833 passed, 0 failed; the co-simulation smoke run passed; the event
model's check 10 passed; the model blocks' check 24 passed; the jitter budget's tests 19 passed; `signoff
run -j 15`: SIGNOFF OPEN, lock passed; spec OPEN, 22 of 25 items passed, the three failing (setup_slack,
hold_slack, route_violations: the flow, not built) in `signoff/pending` (26.3 minutes); faults PASS, 3 of
3 caught (5.5 minutes: the saff fault at every corner, the band fault at tt and ss, pending
fault_band_top_bit_ff, and the quantizer fault). The commits after it change docs only (README.md,
docs/review.md).

signoff starts bench runs in the specification's rows' order (dco, tdc, tdc_mismatch, model, loop, logic,
div, flow); with -j 20 every run starts at once, and the loop bench's ngspice runs and the flow take nice
-10. CI is bound by its CPU minutes (378 in 50.5 minutes, 94 % of 8 cores): the flow is about a quarter of
them (97 CPU minutes alone, build/flowD), its router's two passes that re-route every net 51.

| bench | wall time a corner (CI's run of commit 926157a, tt / ss / ff: from each run folder's first file to its last, all twenty runs started at once; in brackets CI's run of commit 5f72ed5) | CPU minutes a corner | notes |
|---|---|---|---|
| loop (the two runs and the model's step case) | 22.2 / 23.4 / 33.4 min (27.1 / 28.1 / 38.4) | 29.5 / 29.2 / 39.7 (the bench's own count; 42.5 / 42.1 / 56.1 in 5f72ed5's, with more runs waiting beside it) | settling run and transistor cycles side by side, after the sweep and pre-runs |
| model (fit, jitter budget, model runs) | 32.4 / 33.5 / 34.0 min (31.3 / 32.5 / 32.8) | 4.7 to 5.2 (by-hand runs in the design notes, the real-number model, failure 8; not counted in CI) | shared cores |
| dco | 39.7 / 39.0 / 40.5 min (42.1 / 41.1 / 43.6) | 10.1 / 9.4 / 11.3 (one thread; by-hand runs build/dcob/C of the bench's clone) | code buffers sized per bit; the last runs of the rows' phase |
| tdc | 38.1 / 39.2 / 37.1 min (40.9 / 42.6 / 39.2) | about 8 to 10 (one thread; by-hand runs build/final_C of the bench's clone) | from its operating point |
| tdc_mismatch | 33.8 / 34.9 / 28.5 min (32.4 / 34.9 / 29.5) | 8.0 / 10.6 / 7.1 (three ngspice runs at once) | every flop placed at every corner |
| tdc_thresholds (issue 28; ss also at -40 C) | 58.1 / 61.5 / 53.4 min, 60.6 at ss -40 C (CI's run of commit c0f35b1) | 13.9 / 20.1 / 12.3, 18.7 at ss -40 C (by hand, runs build/lead/thr_*) | four ngspice runs at once, 192 to 222 tests a corner |
| div | 32.0 / 31.6 / 33.1 min (31.8 / 31.1 / 32.2) | about 4 to 5 | the real DCO into the output buffer |
| clkgate | 14.7 / 12.9 / 15.2 min in CI's run of commit cc4c306 (1.58 / 1.52 / 1.64 by hand, build/runs/clkgate_*, 22 Dec) | 1.58 / 1.52 / 1.64 (one thread, by hand) | the real DCO, 64 enable changes; its fault clkgate_latch_transparent reruns it at every corner (6.3 minutes in CI) |
| logic (no corners) | 10.0 min (12.8) | about 2 | shared cores |
| flow (no corners: the stock ORFS flow and the sign-off timing) | 39.5 min at nice -10 (73.7 at the normal priority, unpadded); 49.1 in CI's run of commit cc4c306 (its Yosys step 11.4: pending ci_time) | 118 on the logic of issue 15 (the by-hand run build/lead/flow, 34.7 minutes of wall, Yosys 8.5, the router 73); 97.0 in ORFS's steps alone at 8 threads (build/flowD, 25.2 minutes of wall: the router 66.5, its first two passes 24.2 and 26.5; placement 9.1, global route 6.4, abstract 6.0) | started with the rest |
| faults (the mismatch bench at three corners with the saff fault, the model bench at three with each band fault, the logic bench with the quantizer fault, the flow to synthesis with its REFB period in nanoseconds) | 8.5 min in all; 8.2 / 7.4 / 8.4 / 2.7 / 2.0 min each (saff, BAND[4], top band bit, quantizer, flow; 11.3 in all in 5f72ed5's) | not counted | run after the rows, side by side |
| whole transistor loop (`make`, `make loop-full`) | 33.7 / 29.7 / 48.5 min at tt / ss / ff (runs loop_tt, loop_ss and loop_ff, 21 Dec) | 36.3 / 31.9 / 51.4 | not in CI; one ngspice thread |

## Registers and states

The logic's register port is synchronous to REFB (so the reference must run for a write); reads are
combinational. The map (`rtl/regs.sv`; every field in the datasheet, section 5):

| addr | name | fields |
|---|---|---|
| 0 | CTRL (rw) | [0] EN, [1] PRESET (warm start from the presets), [2] GAIN_OVR (the GAIN registers in use, no calibration), [3] OUT_ON (CLKOUT enabled whatever LOCK: bring-up and test) |
| 1 | NSEL (rw) | [4:0] N, 16 to 26; a write outside is refused and sets NSEL_ERR |
| 2, 3 | PRESET, PRESET_S (rw) | the warm start's BAND, I, P and integrator |
| 4, 5 | GAIN_AB, GAIN_K (rw) | the filter's a and b, K_I/K_P and KB_I (the band step in I codes) |
| 6 | STATUS (r; bit 25 write-one-to-clear) | [0] LOCK, [1] CAL_FAIL, [2] NSEL_ERR, [5:3] state, [11:6] BAND, [18:12] I, [23:19] P, [24] KB_KEPT, [25] REF_LOST (sticky), [26] OUT_EN, [27] REF_LOST_NOW (the watchdog's live flag) |
| 7 | CALRES (ro) | P_T and k_P from the last calibration |

The sequencer's states (`rtl/seq.sv`): 0 IDLE (EN = 0; the codes show the presets or mid-scale), 1 SEARCH
(band search), 2 ACQ (acquisition on the band found or kept), 3 CAL (gain calibration, the first time
after EN only), 4 TRACK (the linear loop; LOCK after 32 quiet updates). Once the supplies are up, CLKOUT is gated
until OUT_EN, which is LOCK or OUT_ON (design review R27): the clock gate in the DCO domain (`cells/clkgate.sch`) opens and
closes it on whole DCO periods, two to three DCO cycles after OUT_EN changes.

Faults of the reference and of lock, and what the logic does (design review R24 to R26):
- **A lost reference**: a watchdog clocked by DIVR sees REF's edges stop; LOCK and OUT_EN fall about three
  reference periods after the first missing edge, REF_LOST rises and stays until cleared, the codes hold
  (REFB has stopped) and the DCO free-runs on them with CLKOUT gated. When REF returns the loop reacquires
  by itself: acquisition on the codes it has from ACQ or TRACK, band search again from SEARCH, acquisition
  and a new calibration from CAL. Register writes are lost while REF is away.
- **One missing or one extra (runt) reference edge in lock**: a count difference of one while the TDC
  word lies inside the line is a slip; it goes into the edge counts' offset and LOCK holds.
- **A loss of lock** (8 saturated updates with LOCK high): LOCK and OUT_EN fall, and the sequencer returns
  to acquisition on the band and codes it has; band search only where acquisition fails. Calibration is
  not repeated (EN 0 then 1 repeats it).
- **A band hand-over**: the correction that follows reads the band step's frequency residual from the
  error's slope and ignores a reference phase step (a jump of the error drops or restarts its window);
  at the first crossing after calibration, where the calibrated band step is off the band's, a +12 step
  can still take the error to the line's end for a few updates, LOCK held (pending handover_first_crossing).
- **A failed calibration** (CAL_FAIL): the GAIN registers' values stay in use; they are set for tt, so at
  ff the loop is slower than the bandwidth rows (about 2.9 to 3.8 MHz, the review's estimate; no bench of
  the project measures it). The SoC may write the corner's gains with GAIN_OVR, or restart with EN 0 then 1.

## Commands

    make          # the whole closed loop on transistors at tt (6.5 GHz) from the 12-step phase error to
                  # 32 held cycles, and its lock transient, docs/lock_transient_tt.png (one ngspice thread)
    make test     # what CI runs: builds everything from source, the RTL test, the co-simulation smoke
                  # run, the event-driven model's check, the real-number block models' check, the jitter
                  # budget's tests on known spectra, the logic's lock-step equivalence with the logic as it
                  # landed before its timing restructure (the build and these checks four at a time), then
                  # `signoff run -j 20 signoff/adpll.toml`, whole (with its five faults), and prints
                  # signoff/pending; 50.5 minutes on 8 cores in CI's run of commit 926157a

While its whole deck runs, `make` prints a line every 4 reference cycles (16 ns) from the first update: the
simulated time, the cycle, the error e the logic used, the codes BAND, I and P it set (the co-simulation
wrapper's own line, at REFB's falling edge after the update) and the wall time so far. The loop is one
ngspice thread, so it takes the same wall time on 8 cores as on one: 33.7 minutes, 36.3 CPU minutes, in
run loop_tt (21 Dec, beside other runs on the machine; progress lines every 1.6 to 1.9 minutes of wall time
once the sweep and pre-runs, about 4.5 minutes, are done).

Both install what they need on a fresh machine (`make setup`: the Python packages numpy, scipy and
matplotlib; `.ci/run` adds the Debian packages make, g++ and patch). Other targets: `make behav` (the
behavioural loop, a design step that never stands in sign-off), `make dualpath` (the dual path at work),
`make loop-full CORNER=ss` (the whole transistor loop at another corner, over an hour), `make test-evt`
(the event-driven oscillator, divider and retime against their equation), `make model` and `make
test-model` (the real-number model and its blocks' check), `make logic-bench` (the logic bench by hand),
`make reset-test`, `make test-rtl`, `make test-equiv` (the restructured logic in lock step with the logic as it
landed before, tests/cases/ref_rtl/, 2,000,000 REFB cycles), `make test-gate`, `make logic-synth`, `make flow` (the logic through the stock
OpenROAD flow, below), `make carry` (the code buffers'
skew and the band carries on transistors, about 40 minutes), `make margins` (dco, tdc, div, model and loop
at every corner with every wire load doubled, beside the nominal figures of the last `signoff run`;
writes `docs/margins.md`; about 330 CPU minutes), `make tdc-ramp-seed` (the TDC's full ramp on one
mismatch draw at tt against the mismatch bench's sum, about 15 minutes on two cores), `make test-budget`
(the jitter budget's tests) and `make jitter-plot RUN=<model bench run folder>` (the generator of
`docs/phase_noise_by_source.png`).

The logic's flow (`make flow`, the flow bench in CI): `flow/flow.py` runs the stock ORFS flow for ASAP7
(`flow/config.mk`: LVT cells, synthesis at the slow corner, the flow's repairs at the slow and fast
corners; `flow/constraint.sdc`, in ps and fF: REFB, DIVR in lock half a period after REFB with the TDC
word's budget, the band-search count's Gray crossing, the budgets toward the code buffers and the SoC)
from an empty build/flow (it stops after synthesis, printing that netlist's setup slack, where the
synthesized netlist misses setup by more than 1000 ps: more than the repairs recover), then times the routed logic with its extracted wires: setup at the slow
Liberty corner, hold at the fast one, each alone and with a 5 % derate (`flow/fastest_divr.sdc` adds DIVR
at its fastest there), and prints the router's violations, the cells, their area and the logic's power at
250 MHz (typical Liberty, stated switching activity). The views an SoC team integrates stay in
build/flow/results/asap7/adpll_logic/base: the routed netlist 6_final.v, the LEF abstract adpll_logic.lef
and the Liberty timing models adpll_logic_slow.lib and adpll_logic_fast.lib; `make flow` also writes
`docs/logic_layout.png` (the flow's own picture of the routed layout, scaled). It needs OpenROAD and ORFS
(FLOW_HOME) as this kind of machine has them.

The project needs the tested sign-off command `signoff` (on this kind of machine at /opt/signoff):
`make test` ends with `signoff run signoff/adpll.toml`, and only a run whose last line is
**SIGNOFF PASS** is signed off. A specification row (a key NAME:CHECK) in `signoff/pending` makes the
verdict SIGNOFF OPEN; the project's own rows there (keys without a colon) are printed by CI and judged by
no check of signoff's.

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

The IP's datasheet (pins, registers, start-up, every row by corner, known limits) is `docs/datasheet.md`.
