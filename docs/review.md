# Review table

One row for each finding of the design reviews (the plan's review document: findings R1 to R14 from the
plan's review, R15 to R23 from the review of the first landing, R24 to R32 from the review of the third
landing), with the test or run that covers it in
this project and its status. A status says what was run; a part that is not built yet says so. The
second review's four cases are in `docs/design_review.rst`, and have rows of their own at the end.

| finding | what covers it here | status |
|---|---|---|
| R1 loop gain sized for the bandwidth (G = 0.10, zero at a tenth, half a cycle of latency) | the calibration sets a = G / (k_P P_T), b = a G / 8 at every corner and N (rtl/cal.sv); the model's bandwidth and peaking rows at N = 16 and 26 after that calibration, and the model's check against the sampled loop's equation (eq_bw_err_pct, eq_peak_err_db) | built; model bench at every corner in CI's run of commit d778211: bandwidth 4.49 to 5.14 MHz, peaking 0.47 to 0.81 dB at N = 16 and 26; the equation check (eq_bw_err_pct, eq_peak_err_db) +1.2 / -7.5 / -0.5 % and -0.08 / -0.25 / +0.00 dB at tt / ss / ff (within 2.6 % and 0.07 dB in CI's run of commit 0f58695, before the supply network; ss's -7.5 %: pending bw_n26_stretch_ss) |
| R2 TDC read at mid-line, REF down the line and DIVR sampling | `tdc` bench: ramp through the line both ways, bin widths around code 16 (bin15_ps, bin16_ps, bin17_ps) | bench runs at tt, ss and ff: bins 15, 16, 17 of 7.45 ps at tt, 10.42 ps at ss and 5.61 ps at ff (CI's run of commit d778211, schematic, from the bench's operating point); at ff the first landing's runs read 4.9 to 6.3 ps (the ramp's grid there); figures in docs/design-notes.md |
| R3 warm start off by more than the proportional span | the loop bench sweeps the DCO in the loop's own deck (every block loaded by its next stage), presets band, I, P and the integrator, prints preset_ferr_mhz and settle_cycles | built: the sweep's preset missed the whole deck's DCO by -0.35 MHz at tt and -0.10 MHz at ss (runs tworun_tt2, tworun_ss), which the pre-run takes out; settled in 29 cycles at tt and ss (settling runs); in CI's run of commit d778211, with the supply network, preset_ferr_mhz -0.58 / -29.55 / -1.65 at tt / ss / ff (at ss the pre-run moved I and ran again: README) and settled in 29 cycles at every corner |
| R4 P[4:0] cannot carry +-16 | RTL test (`make test-rtl`): y at 14, 15, 16 and -14, -15, -16, clamp and quantizer at exactly +-15, P never wraps | built; `make test-rtl` passes (127833 checks, CI's run of commit d778211, as in that of 0f58695); the logic bench checks the shared boundary on every update (the dual-path invariant), and the fault quantizer_threshold (tests/faults/) is caught by it |
| R5 agreement unmeasurable with a 40 ps step | phase step of 12 TDC steps of the corner in the loop bench, aimed at the first update with the flops' measured aperture; model_agreement from the DIVR-to-REF edge-time error, transistor cycles against the model's step case | built: step_err_pct (model_agreement) 5.21 / 5.34 / 4.29 % at tt / ss / ff (CI's run of commit d778211, with the supply network; 4.70 % at tt and 3.44 % at ss in that of 0f58695, when the loop bench stopped at ff before its cycles ended) |
| R6 slow acquisition through the anti-windup | acquisition gear of the sequencer (rtl/seq.sv: P at +-15, I one code a cycle at most, integrator frozen, turns seen through two flops); cold_start row | built; cold start within 5 us at every corner: 3.660 / 3.612 / 4.272 us at tt / ss / ff (model, CI's run of commit d778211; 3.56 / 3.14 / 4.12 us in that of 0f58695); over the plan's 3 us (pending coldstart_budget; the acquisition phase's own time is not measured) |
| R7 calibration that measures only D | gain calibration from both half periods (P_T) and the forced P drift (k_P), K_I/K_P and the band step differentially (rtl/cal.sv); the logic bench's temperature ramp | built; calibrated gain error -2.7 to +4.2 % at every corner and N (model bench, CI's run of commit d778211; -2.0 to +5.9 % in that of 0f58695); the ramp -40 to 125 C and back holds LOCK at tt, ss and ff (logic bench, run logicbench_all) |
| R8 band hand-over not hitless | hand-over at I = 112 and 16 with hysteresis, LOCK held, the residual corrected from the error's slope, a step per direction (rtl/seq.sv); the logic bench's temperature ramp; the carry run on transistors (R20) | built in the logic: 11 hand-overs each way at ff, 4 up and 3 down at tt, 1 at ss, LOCK never low, max error 12 LSB (logic bench); on transistors a band step still kicks the ring by 2.1 to 4.6 LSB (R20, pending band_switch_kick) |
| R9 circuit fault that must move a model row | fault band_top_bit_complement (tests/faults/): the band bank's top bit through an inverter in spice/dco.sp, failing cold_start | built: with the patch the model bench's cold start reads 12 us (its run's length) at tt and ss (by hand, a patched copy); caught by CI's faults check of commit d778211 (3 of 3 faults; cold start 12 us at tt and ss, 4.14 us at ff; that check judges the row's item over its corners); at ff the fault cannot fail the row (both targets lie in bands 0 to 31, where the complemented top bit is undone by the search: design notes, CI's run of issue 7, failure 1); a second fault, band_bit4_complement (BAND[4] through an inverter), fails cold_start at every corner: 12 us at tt, ss and ff (model bench on a patched copy, runs build/runs/fc4_tt, fc4_ss, fc4_ff, 22 Dec; caught by CI's faults check of commit 5f72ed5, 12 us at every corner, 5 of 5 faults) |
| R10 lesser findings (forced drift, gain writes while locked, Gray count) | the integrator holds s; the DIVR count crosses to REFB in Gray code; the logic bench's gains case (no jump) and the calibration's forced drift | built; gains case passes at ss and ff (logic bench); the count crossing in the flow's timing: the SDC holds each Gray bit's path into REFB under 800 ps (DIVR's fastest period over N = 16) and the flow bench prints its worst path: +370.4 ps (routed netlist, slow Liberty corner, the flow bench in CI's run of commit 926157a, the cells padded in placement; +458.7 ps unpadded in CI's run of commit 5f72ed5, +440.8 ps in CI's run of commit 6495df3 before the timing restructure) |
| R11 CI time of the mismatch bench | bench tdc_mismatch (benches/tdc_mismatch.py): ten fixed draws of 12 mV delvtrand on every TDC device, per instance; per draw the tap crossings of one REF edge with the flops attached and clocked, each flop's decision from short scans, and the clock arrivals, summed; `make tdc-ramp-seed` checks the sum against the full ramp on one draw; fault saff_swapped_inputs | built; the flop scans from their operating point (VM settled; design notes, the TDC under mismatch, failure 9): tdc_dnl 0.418 / 0.296 / 0.393 LSB at tt / ss / ff (CI's run of commit d778211, schematic), every flop placed at every corner; fault saff_swapped_inputs caught at every corner in that run (2.23 / 2.20 / 2.25 LSB by hand); the ramp check on draw 0 at tt, with a fine pass, fails (0.356 LSB on the ramp against the bench's 0.247; pending tdc_mismatch_ramp_agreement); wall in CI 17 to 21 minutes a corner beside the rest, 7 to 11 CPU minutes |
| R12 calibration accuracy | the model prints the calibrated loop gain's error at N = 16 and 26 | built; -2.7 to +4.2 % (model bench, CI's run of commit d778211: +4.2 / +2.1 % at tt, +1.4 / +1.1 % at ss, -2.7 / -1.2 % at ff at N = 16 / 26; -2.0 to +5.9 % in that of 0f58695), budget +-8 %; K_I/K_P quantized in steps of 0.19 at ff, N = 16 (design notes, logic failure 20) |
| R13 the transistor loop over its time | no flops between the sense-amp flops and the logic; the loop bench prints devices, cpu_min and wall_s | built: 987 transistors in the whole deck, 726 in the settling deck (devices and devices_settle in CI's run of commit d778211; 985 and 724 in CI's run of commit 0f58695 and the first landing's runs, before the logic's REFB-edge load added 4 devices to both decks and the TDC's VM reference cell took 2 off); the whole loop at tt takes over an hour, so the specification's two runs serve in CI at every corner (R19); wall times in the README |
| R14 jitter budget | budget/ (ISF from 30 charge kicks against an unkicked run, .noise at 24 bias points of the cycle, TDC and proportional-bank quantization, refbuf/divider/retime edges, shaped by the sampled closed loop at the calibrated G) in the model bench at every corner; its tests on known spectra (`make test-budget`, in CI) | built; rj_ps 0.70 / 1.04 / 0.49 ps at tt / ss / ff (estimate: model from schematic sensitivities and device noise; runs build/h3/final_tt, build/lead/model_ss, build/lead/model_ff, and 0.700 / 1.040 / 0.487 ps in CI's run of commit d778211), against 5 and the 3.5 stretch; `make test-budget` 19 tests pass; docs/phase_noise_by_source.png at ss |
| R15 the loop bench read the loop from its second update | cycle 0 is the first filter update (the third REFB edge after GO, the logic's warm start); the bench fails unless the first update reads the aimed step within 1 LSB, checks the count (N DCO periods each held cycle) and prints the output frequency | built: first update read 12 at tt, ss and ff, count 26 in every held cycle, f_out 6.49943 / 6.49835 / 6.49954 GHz (CI's run of commit d778211; 6.49898 / 6.49828 GHz at tt / ss in that of 0f58695); the model's step case counts the same way (design notes, model failure 2) |
| R16 gains set from steps at a bank's end | the dco bench prints kp and ki at the 6.5 and 4.0 GHz operating codes; the loop bench measures them at its own codes and writes the gains calibration would set; the logic's defaults follow tt's | built: dco bench at tt 0.912 / 6.316 MHz (6.5 GHz, band 47, I 66) and 0.364 / 2.648 MHz (4.0 GHz), at ss 1.393 / 8.731 (band 62, I 71), at ff 0.514 / 3.733 (band 25, I 52) (CI's run of commit d778211; at tt 0.906 / 6.315 MHz at I 65 in the runs signoff sim dco of 20 Dec); the loop bench's own codes in the same CI run 0.921 / 6.467 MHz at tt (band 47, I 78), 1.378 / 9.211 at ss (band 63, I 53), 0.515 / 3.781 at ff (band 25, I 72); the logic's register defaults are from the loop bench's sweep of 20 Dec (run sweep_tt: kp 0.904 MHz, ki 6.37 MHz at band 47, I 67, before the supply network); calibration sets the gains per corner |
| R17 the reference spur on an ideal shared supply | the supply network of architecture section 2 in spice/adpll.sp (the DCO and outbuf on VDDA, the rest and the logic's REFB-edge load on VDDD, each with package, grid and damped decoupling), in every loop deck; the dco bench's supply pushing at the 6.5 and 4.0 GHz codes; the margins table | built; reference spur with the network -68.11 / -64.47 / -50.33 dBc at tt / ss / ff (CI's run of commit d778211, schematic, transistor cycles; the ff figure not the circuit's alone, the whole deck's pacer adding a tone of the simulator's: pending spur_ff_pacer_bound); pushing 16.3 / 15.0 / 15.2 MHz/mV at the 6.5 GHz code at tt / ss / ff (the same run); the shared ground is not modelled (pending supply_ground_network); margins table docs/margins.md |
| R18 the loop deck lacks the TDC's numerical fix at ff | reltol 2e-3 and rshunt 1e10 in every closed-loop deck (not in the sweep); the charge tolerance per deck from the kit's node charges: chgtol 1e-16 in the settling decks (the sense-amp flop's nodes hold 0.5 to 3e-16 C), the pacer under it; the whole deck at the default, with a 1 ps pacer in the flops' window after the 2 ps fallback; the cycles placed by the whole deck's own aperture run | built at the schematic by hand: the loop bench at ff (signoff sim, run build/sim_ff of the loop's clone) met every loop row: settled in 29, held error 1 in both runs, spur -50.33 dBc (with the pacer's own tone in it, pending spur_ff_pacer_bound), 12.77 mW, model_agreement 4.29 %, 29.4 minutes; tt (run build/sim_tt there) and ss (a second clone) met every row with the same settings; design notes, the loop at ff, attempts 6 and 7; the whole transistor loop at ff (make loop-full CORNER=ff, run loop_ff of a clone at commit df8bbaf, 21 Dec): settled in 31 cycles, held error 1 over 32, spur -51.50 dBc, 12.773 mW, 48.5 minutes; at ss (run loop_ss): settled in 31, held error 1, -67.46 dBc, 5.885 mW, 29.7 minutes |
| R19 CI time | the specification's two runs at every corner in CI; the whole transistor loop as `make` and `make loop-full` | built; CI's run of commit 0f58695 took 39.7 minutes on 8 cores with the model, logic bench and both faults; each bench's wall time and CPU minutes in the README; the whole loop at tt 63.9 min (run loop_tt); CI's run of commit 9383f37 (issue 7, with the supply network, tdc_mismatch and the jitter budget) took 70.0 minutes, over 60; with the settling run paced, the loop's sweep two decks at a time, the tdc ramp shorter and the loops started first (`signoff run -j 15`, the loop at nice -10), CI's run of commit ae3135b took 47.7 minutes (design notes, CI's run of commit ae3135b); CI's run of commit d778211 (the loop at ff running through) took 33.1 minutes on 8 cores, spec 26.3 and faults 5.5 minutes, the loop 16.4 / 16.8 / 23.9 minutes at tt / ss / ff; with the logic's flow in CI, CI's run of commit 5f72ed5 took 88.7 minutes, and with the flow's cells padded in placement, the flow at the loops' CPU priority and the checks before the sign-off run four at a time, CI's run of commit 926157a took 50.5 minutes (378 CPU minutes; spec 40.5, faults 8.5; the loop 22.2 / 23.4 / 33.4 minutes; design notes, the logic's flow, failures 9 and 10) |
| R20 band bits switching at different times | each code buffer sized to its bit's load (spice/adpll.sp, cells/codebuf.sch); the carry run `make carry` stepping the band across 31/32 and 47/48 in the running whole deck (codes from real-edged sources) | built: band bits within 1.6 ps of each other at every corner (100 to 233 ps before); the hit across a carry 2.1 to 4.6 LSB sized, 2.1 to 23.8 one size (runs carry_*, tt); the residual is the band bank's own switching (pending band_switch_kick) |
| R21 the two-run form's settling run saving little | oscillator, divider and retime as one event-driven model (XSPICE d_osc, d_fdiv, d_dff) fitted at the corner; tests/cases/evt_blocks_check.sp against the model's equation (`make test-evt`) | built: 726 devices left (refbuf, TDC, code buffers, the logic's load; CI's run of commit d778211; 724 in the first landing's runs) at a 3 ps maximum step (larger steps stop on "timestep too small", design notes), about 5.3 s a simulated ns against 20 for the whole deck (the first landing's runs: design notes, the loop's failures 5 and 12) |
| R22 output duty at ss | the project's row output_duty (div.clkout_duty_pct, 45 to 55 %) at the 6.5 and 4.0 GHz operating codes of the real DCO into the spine's input; the output buffer's last two stages skewed | built; CLKOUT 50.27 / 49.26 % at tt, 51.07 / 49.16 % at ss, 50.09 / 49.43 % at ff at 6.5 / 4.0 GHz (runs build/h4/*, schematic; the same in CI's run of commit d778211); with doubled wires 50.32 / 49.32, 51.35 / 49.37, 50.21 / 49.48 % (docs/margins.md) |
| R23 lock at tt with no margin | gains from calibration at the operating code (R16); the held window's error and margin in the README | built: held error 1 LSB against 2 at every corner in both runs (CI's run of commit d778211; at tt and ss in that of 0f58695) and in the whole transistor loop at tt (run loop_tt); the loop bench prints the largest spur at any offset up to f_ref/2 with its offset: in the transistor cycles' ten held cycles -58.16 / -31.70 / -43.33 dBc at 24.9 / 24.9 / 25.0 MHz at tt / ss / ff (CI's run of commit d778211; -57.65 at tt in run build/h1/loop_tt, -31.91 at ss in run build/lead/loop_ss), each the first bin of that window, which holds the held window's slow phase wander (a 10-cycle window can't tell a tone there from the wander); the settling run's codes -39.26 / -45.19 / -36.58 dBc at 7.8 MHz (the same CI run; -44.28 at ss in run build/lead/loop_ss); with doubled wires at tt -35.28 dBc at 7.8 MHz (docs/margins.md, on commit 9383f37's circuits) |
| R24 the hand-over's residual reads a reference phase step as frequency | logic-bench case handover (one run per N = 16, 26 and direction, on the ss and ff parameter sets): +-12 LSB reference phase steps 2, 5 and 11 updates after a hand-over each way, the review's +-8 at the 2nd and 3rd after a first crossing, and the correction on the model's exact band step; tb_logic's checks of the exact step, a dropped window and the cap | built: rtl/seq.sv takes I0 before the quantizer's step (as P0), tests each window for a jump of the error (a jump restarts the first window once, else drops the correction) and caps the first correction at KB_I / 4. The issue's cases (+-12 at the 2nd, 5th and 11th update) after a crossing with the direction's step learnt, 48 sub-cases: LOCK high and \|e\| <= 15 in every one, max \|e\| 10 to 14; after a *first* crossing, 48 more: LOCK high in every one, \|e\| at the line's end in 8 (+12 steps at ss, N = 16 and 26, and ff, N = 26: listed misses, run build/lead/logic_final2, 23 Dec; in CI's run of commit cc4c306 those printed \|e\| without a check); the exact band step: C = 0, 0 in all 8 runs (RTL around the model, the by-hand run build/lead/logic_final, 22 Dec); the review's +8 at the 2nd and 3rd update after a first crossing at ss, N = 16, up: LOCK held, \|e\| at the line's end for 1 and 5 updates, two more listed misses (tests/cases/logic_listed_misses.txt; signoff/pending handover_first_crossing). In CI's run of commit cc4c306 the logic bench read failures 0 with these cases in it (two listed misses printed); with the first crossings' check added after it, failures 0 and listed misses 10 (run build/lead/logic_final2). Built in part: after a first crossing, where the calibrated band step is off the band's, the +12 steps miss \|e\| <= 15 |
| R25 one missing or extra reference edge forces a full relock | logic-bench cases refmiss and refrunt (one missing REF pulse, one 100 ps runt) and lockloss (a half-period step) at N = 16 and 26 on both corners' parameters; the refbuf under a 100 ps runt (benches/refbuf_runt.sp) | built: the slip rule in lock (rtl/edge_ext.sv, rtl/adpll_logic.sv: a count difference of one with the word inside the line goes into the offset) and loss of lock to acquisition on the band it has (rtl/seq.sv). refmiss and refrunt: LOCK held, TRACK throughout, peak \|e\| 1, recovery 0 updates, the offset moved by -1 and +1; lockloss: to ACQ, no band search, relock 0.660 to 1.244 us after LOCK's fall (RTL around the model, the by-hand run build/lead/logic_final, 22 Dec); the refbuf passes a 100 ps runt whole (schematic, tt, run build/refbuf_runt of the reference faults' work; ss and ff not run) In CI's run of commit cc4c306 the logic bench read failures 0 with these cases in it. |
| R26 loss of the reference is never detected | a DIVR-clocked watchdog, REF_LOST; the logic bench's reference stop in lock (refstop, 2 us, restarted at another phase) at N = 16 and 26 on both sets; the equivalence bench's reference stops; tb_logic's watchdog checks | built: rtl/ref_wdog.sv (REF's Gray count read from DIVR's side), LOCK and OUT_EN gated at once, REF_LOST (STATUS bit 25, sticky, write-one-to-clear; bit 27 the live flag), the codes held, reacquisition by itself. refstop: LOCK low 3.021 to 3.041 reference periods after the first missing edge, REF_LOST set, no band search, relock 0.757 to 1.217 us from the return (RTL around the model, the by-hand run build/lead/logic_final, 22 Dec); make test-equiv 2000000 compared, 0 mismatches with reference stops in its episodes (RTL) In CI's run of commit cc4c306 the logic bench read failures 0 with this case in it; the flow with the watchdog met setup +85.5 ps and hold +22.5 ps (routed netlist), its crossing held under 800 ps. |
| R27 CLKOUT runs above 6.5 GHz before lock | the clock gate clkgate (a transistor cell, its bench at every corner, its planted fault clkgate_latch_transparent) in spice/adpll.sp and every loop deck; the model case from reset (model/clkgate_m.sv; runs clkout_n16, clkout_n26 and a relock after a 1 ns REF step) at every corner, rows of the project's own clkout_fmax, clkout_fmax_relock and clkout_edges_off | built: CTRL.OUT_ON and OUT_EN = LOCK or OUT_ON (rtl/regs.sv, rtl/adpll_logic.sv), through the code buffer at port LOE. The gate's bench at tt, ss and ff: no runt and no toggle fault across 64 enable changes at 6.5 GHz and the top (7.7 GHz; ss its top, 7.26 GHz), CLKOUT's duty 50.6 to 52.9 % (schematic, the gate's work's runs build/runs/clkgate_*, 22 Dec). The model: CLKOUT's highest frequency while enabled 1.001616 N f_ref at ff and 1.001892 at tt, through the relock 1.00016 and 1.000216, no CLKOUT edge with the enable off (the by-hand model runs build/lead/model_ff_run and model_tt_run, 22 Dec); before R25's loss of lock to acquisition the relock passed two DCO pulses of band 32, 1.906 N f_ref at ff (the model's work, build/clk/model_ff2) CI's run of commit cc4c306: clkgate_runts 0, clkgate_toggle_faults 0, clkgate_duty 50.58 to 52.89 % at every corner (schematic); clkout_fmax 1.001616 to 1.001968, clkout_fmax_relock 1.000160 to 1.000359, clkout_edges_off 0 at every corner (model); the planted latch fault caught (64 to 80 runts); every loop deck with the gate, every loop row met. |
| R28 the model can't show the loop gain moving with temperature | the model fitted at both ends of the temperature range; calibrate at one end, ramp to the other, bandwidth and peaking as rows of the project's own | not built (issue 17); signoff/pending review_R28 |
| R29 the jitter budget has no second method, and the loop's idle tones are not measured | a seeded-noise transient of the free-running ring against the ISF estimate; a long model run in lock for the largest spur at any offset, a row of the project's own at -32 dBc | not built (issue 17); the transistor cycles' and settling run's spur at any offset are printed (R23), not the model's; signoff/pending review_R29, spur_any_window |
| R30 the layout's stand-in leaves the TDC and the DCO on thin margin at ss | `make margins` on the current circuits, every block row met with doubled wires at every corner | not built (issue 16); the margins table's runs are of commit 9383f37's circuits (signoff/pending margins_doubled_wire, review_R30) |
| R31 the jitter budget's noise deck fails at a cold slow corner | the model bench at ss / -40 C and ff / 125 C by hand, and at every corner in CI | not built (issue 17); signoff/pending review_R31 |
| R32 no deck loads the sense-amp flops' outputs as the logic does | a stated Q load in the tdc, tdc_mismatch and loop decks; the tdc bench at every corner with it and once with DIVR high for one period at 7.3 GHz | not built (issue 16): every deck still loads Q with the wire load alone; signoff/pending review_R32 |
| case 1 DIV sampled on its edge at an untested N | DIV is the first cell's modulus output; the div bench's setup and hold margins at N = 16, 22, 26 (rows retime_setup_margin, retime_hold_margin) | built; met at every corner in CI |
| case 2 the band step aliases when measured by CAL drift | the calibration measures the band step differentially (BAND + 1 with I lowered by the step in use); the hand-over tested both ways at N = 26 by the logic bench's temperature ramp | built: KB_I 24 to 68 read at every corner without aliasing (model); ramp passes at tt, ss, ff (at ss one direction is reachable: a leg moves I by 61 codes, 71 lie between a landing and the other threshold) |
| case 3 REF's falling edge in the line reads as late | the decoder's rule (the last saturated direction for a falling-edge word), the stale-word rule, no hand-over in acquisition; cold start over eight start phases at both N in the model bench, 64 phases by hand | built: worst of 384 cold starts 3.14 us before round 3 of the logic, 4.12 us after it (eight phases, ff, N = 16); design notes, logic failure 14 |
| case 4 Q unsynchronised in acquisition | Q's saturation flags through two REFB flops (rtl/acq_sync.sv); the logic bench's case qedge (random words at REFB's edge, fixed seed) | built: qedge passes at ss and ff (and tt by hand), I at most one code a cycle, no band step in acquisition (run logicbench_all) |
| CLKOUT at power-up | a correction of the documents | stated: the gate's dynamic flops power up in either state, so CLKOUT can pulse while the supplies ramp; datasheet 4.1 and 6.1 and the README say "once the supplies are up" |
| TDC DNL at slow and cold (issue 28) | bench tdc_thresholds, draw 0: rows tdc_dnl_thresholds (tt, ss, ff), tdc_dnl_thresholds_cold (ss, -40 C) | built: VM divider and clock buffer; draws 1 to 9 not read directly (tdc_thresholds_coverage) |
