# Review table

One row for each finding of the plan's design review (the plan's review document, findings R1 to R14),
with the test or run that covers it in this project and its status. A status says what was run; a part
that is not built yet says so.

| finding | what covers it here | status |
|---|---|---|
| R1 loop gain sized for the bandwidth (G = 0.10, zero at a tenth, half a cycle of latency) | gains a, b set from the measured TDC step and proportional step at tt (`rtl/logic.mk`, values in docs/design-notes.md); the model's bandwidth and peaking rows | gains set at tt from the tdc bench's step (7.47 ps) and the dco bench's proportional step (0.968 MHz): a = 1.25, b = 0.0157 (`rtl/logic.mk`); the bandwidth and peaking rows need the model: not built yet (pending) |
| R2 TDC read at mid-line, REF down the line and DIVR sampling | `tdc` bench: ramp through the line both ways, bin widths around code 16 (bin15_ps, bin16_ps, bin17_ps) | bench runs at tt, ss and ff: bins 15, 16, 17 of 7.45 ps at tt and 10.41 ps at ss, 4.9 to 6.3 ps at ff (the ramp's grid there); figures in docs/design-notes.md |
| R3 warm start off by more than the proportional span | the loop bench sweeps the DCO in the loop's own deck (every block loaded by its next stage), presets band, I, P and the integrator, prints preset_ferr_mhz and settle_cycles | built: the sweep's preset missed the whole deck's DCO by 0.7 MHz at tt (run loop_try3, schematic, 20 Dec), which the pre-run takes out; settling in about 30 cycles at tt (CI's run, stopped in its held window: README) |
| R4 P[4:0] cannot carry +-16 | RTL test (`make test-rtl`): y at 14, 15, 16 and -14, -15, -16, clamp and quantizer at exactly +-15, P never wraps | built; `make test-rtl` passes (125660 checks, gains of `rtl/logic.mk`) |
| R5 agreement unmeasurable with a 40 ps step | phase step of 12 TDC steps of the corner in the loop bench | step built; the comparison with the model needs the model: not built yet (pending) |
| R6 slow acquisition through the anti-windup | acquisition gear of the sequencer; cold_start row | not built yet (pending) |
| R7 calibration that measures only D | gain calibration (P_T and k_P) and its temperature-ramp model case | not built yet (pending) |
| R8 band hand-over not hitless | hand-over logic and the model's temperature ramp | not built yet (pending) |
| R9 circuit fault that must move a model row | fault: band bank top bit driven by its complement, failing cold_start | not built yet (pending) |
| R10 lesser findings (forced drift, gain writes while locked, Gray count) | the integrator holds s (built, RTL test); the DIVR count crosses to REFB in Gray code (built); calibration and gain-write cases of the logic bench | partly built: the logic bench and calibration are pending |
| R11 CI time of the mismatch bench | tdc_mismatch bench by tap crossings of one edge | not built yet (pending) |
| R12 calibration accuracy | the model prints the calibrated loop gain's error | not built yet (pending) |
| R13 the transistor loop over its time | no flops between the sense-amp flops and the logic; the loop bench prints devices and wall_s | built: 985 transistors; the closed loop at tt takes over an hour (about 19 s a simulated ns), over the plan's 30 minutes, so the two-run form must serve at ss and ff (not built, pending) |
| R14 jitter budget | the jitter budget by source | not built yet (pending) |
