# Review table

One row for each finding of the design reviews (the plan's review document: findings R1 to R14 from the
plan's review, R15 to R23 from the review of the first landing), with the test or run that covers it in
this project and its status. A status says what was run; a part that is not built yet says so. The
second review's four cases are in `docs/design_review.rst`.

| finding | what covers it here | status |
|---|---|---|
| R1 loop gain sized for the bandwidth (G = 0.10, zero at a tenth, half a cycle of latency) | gains a, b set from the measured TDC step and the proportional step at the operating code at tt (`rtl/logic.mk`, values in docs/design-notes.md); the model's bandwidth and peaking rows | gains set at tt from the TDC step (7.52 ps) and the proportional step at band 47, I = 67 (0.904 MHz, run sweep_tt): a = 1.35, b = 0.0169 (`rtl/logic.mk`); the bandwidth and peaking rows need the model: not built yet (pending) |
| R2 TDC read at mid-line, REF down the line and DIVR sampling | `tdc` bench: ramp through the line both ways, bin widths around code 16 (bin15_ps, bin16_ps, bin17_ps) | bench runs at tt, ss and ff: bins 15, 16, 17 of 7.45 ps at tt and 10.41 ps at ss, 4.9 to 6.3 ps at ff (the ramp's grid there); figures in docs/design-notes.md |
| R3 warm start off by more than the proportional span | the loop bench sweeps the DCO in the loop's own deck (every block loaded by its next stage), presets band, I, P and the integrator, prints preset_ferr_mhz and settle_cycles | built: the sweep's preset missed the whole deck's DCO by -0.35 MHz at tt and -0.10 MHz at ss (runs tworun_tt2, tworun_ss), which the pre-run takes out; settled in 29 cycles at tt and ss (settling runs) |
| R4 P[4:0] cannot carry +-16 | RTL test (`make test-rtl`): y at 14, 15, 16 and -14, -15, -16, clamp and quantizer at exactly +-15, P never wraps | built; `make test-rtl` passes (125660 checks, gains of `rtl/logic.mk`) |
| R5 agreement unmeasurable with a 40 ps step | phase step of 12 TDC steps of the corner in the loop bench, aimed at the first update with the flops' measured aperture | built in both runs: the settling run reads 12 at its first update at tt and ss, the transistor cycles read -12 (tt) and -13 (ss) at the reference step (runs tworun_tt2, tworun_ss); the comparison with the model needs the model: not built yet (pending) |
| R6 slow acquisition through the anti-windup | acquisition gear of the sequencer; cold_start row | not built yet (pending) |
| R7 calibration that measures only D | gain calibration (P_T and k_P) and its temperature-ramp model case | not built yet (pending) |
| R8 band hand-over not hitless | hand-over logic and the model's temperature ramp | not built yet (pending) |
| R9 circuit fault that must move a model row | fault: band bank top bit driven by its complement, failing cold_start | not built yet (pending) |
| R10 lesser findings (forced drift, gain writes while locked, Gray count) | the integrator holds s (built, RTL test); the DIVR count crosses to REFB in Gray code (built); calibration and gain-write cases of the logic bench | partly built: the logic bench and calibration are pending |
| R11 CI time of the mismatch bench | tdc_mismatch bench by tap crossings of one edge | not built yet (pending) |
| R12 calibration accuracy | the model prints the calibrated loop gain's error | not built yet (pending) |
| R13 the transistor loop over its time | no flops between the sense-amp flops and the logic; the loop bench prints devices, cpu_min and wall_s | built: 985 transistors in the whole deck, 724 in the settling deck; the whole loop at tt takes over an hour, so the specification's two runs serve in CI at every corner (R19); wall times in the README |
| R14 jitter budget | the jitter budget by source | not built yet (pending) |
| R15 the loop bench read the loop from its second update | cycle 0 is the first filter update (the third REFB edge after RSTN); the bench prints the step read at it beside the aimed one, and checks the count (N DCO periods between the DIVR edges each held update reads) | built: the settling run reads 12 at cycle 0 at tt and ss, the count is 26 in every held transistor cycle at tt and ss, f_out_ghz printed (runs tworun_tt2, tworun_ss); the bench prints the step and does not yet fail on a miss of more than 1 LSB |
| R16 gains set from steps at a bank's end | the loop bench measures kp and ki at its operating codes (I +- 8 about the operating I) and prints them with K_I/K_P; the logic's defaults follow tt's | built in the loop bench (tt: 0.904 and 6.37 MHz, K_I/K_P 7.04; ss: 1.42 and 8.91 MHz, 6.25); the dco bench's own kp and ki at the 6.5 and 4.0 GHz codes and the calibration that sets gains per corner are not built yet (pending, next issue) |
| R17 the reference spur on an ideal shared supply | the supply network of architecture section 2 in spice/adpll.sp; the dco bench's supply pushing | not built yet: every loop deck still hangs on one ideal source (pending, margins issue) |
| R18 the loop deck lacks the TDC's numerical fix at ff | reltol 2e-3 and rshunt 1e10 in every closed-loop deck (not in the sweep) | built; at ff the closed loop's runs still stop on "timestep too small" with those options when REF's edge meets a sense-amp flop's threshold (runs tworun_ff_try1, tworun_ff; cause found in the flop, three attempts in docs/design-notes.md): the loop at ff is open (pending) |
| R19 CI time | the specification's two runs at every corner in CI; the whole transistor loop as `make` and `make loop-full` | built; each bench's wall time and CPU minutes in the README |
| R20 band bits switching at different times | each code buffer sized to its bit's load; a transistor run stepping the band across its carries | not built yet (pending, next issue) |
| R21 the two-run form's settling run saving little | oscillator, divider and retime as one event-driven model (XSPICE d_osc, d_fdiv, d_dff) fitted at the corner; tests/cases/evt_blocks_check.sp against the model's equation (`make test-evt`) | built: 724 devices left (refbuf, TDC, code buffers) at a 3 ps maximum step (larger steps stop on "timestep too small", design notes), about 5.3 s a simulated ns against 20 for the whole deck |
| R22 output duty at ss | a duty row of the project's own at every corner | not built yet (pending, margins issue) |
| R23 lock at tt with no margin | gains from the operating code (R16); the held window's error and margin in the README | built: the settling run held within 1 LSB at tt and ss, the transistor cycles within 0 (tt) and 1 (ss) LSB (runs tworun_tt2, tworun_ss); the largest spur at any offset is not printed yet (pending, margins issue) |
