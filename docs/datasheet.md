# ADPLL core clock IP: datasheet

Integer-N all-digital PLL, 4.0 to 6.5 GHz from a 250 MHz reference, ASAP7 LVT at 0.7 V, pre-layout.

## 1. Status and sources

| item | state |
|---|---|
| sign-off | **SIGNOFF PASS**: CI's run of commit cc4c306 (22 to 23 Dec 2026, `bash .ci/run` on a clean clone, 8 cores): lock, specification 31 of 31 items and faults 6 of 6 passed; green, but 63.5 minutes, over CI's 60 (pending ci_time). The logic, loop, model, clock gate and flow figures below are that run's where they name it; the other analog figures are those of CI's run of commit d778211 where they name it (those circuits unchanged; the later runs read them the same except where a row names another). The project's own rows in `signoff/pending` stay open (section 12); no release is cut while a row stands there. |
| analog blocks | transistor schematics (xschem leaf cells, hand-written SPICE above them, ngspice 45). Nothing analog is drawn on this kit: no layout, no extraction. |
| logic | synthesisable SystemVerilog (`rtl/`), co-simulated in the loop decks through d_cosim with Verilator; its routed netlist, LEF abstract and Liberty timing models come from the stock OpenROAD flow (`make flow`; in CI the flow bench), the flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same). |

Every figure below is from CI's sign-off run of commit d778211 unless it names another run. Each says
where it comes from:

- **schematic**: transistor netlists of the leaf cells, 0.15 fF of wire load on every local net (times the
  corner's capacitor scale), ideal R and C spread +-20 %, nothing extracted;
- **model**: the real-number SystemVerilog block models around the shipped RTL, every block parameter
  fitted at the corner to short schematic block decks in the same run;
- **RTL**: the logic alone (Verilator, Icarus);
- **routed netlist / routed layout**: the logic after the stock OpenROAD flow, timed with its extracted wires (the flow bench in CI's run of commit cc4c306, the logic with the reference watchdog and the hand-over's jump test, its cells padded in placement; CI's run of commit 926157a routed the logic before them).

Random jitter and phase noise are **estimates** from simulated sensitivities (ISF and .noise of the
schematic) and device noise: ngspice's devices are silent in transient, and no noiseless run's jitter is
given as random jitter. Spurs are deterministic figures of noiseless runs.

## 2. Description

The IP multiplies a 250 MHz reference by N = 16 to 26 (4.0 to 6.5 GHz in 250 MHz steps) for the core
clock spine of a many-core accelerator. A 32-stage flash TDC compares the reference with the retimed
divider output; the logic (on REFB, 250 MHz) decodes the error, filters it and drives a three-stage ring
DCO through three banks: a 6-bit coarse band bank, a 7-bit integral bank and a 31-level proportional bank.

Control is dual-path: the filter's output drives the proportional bank directly through a limiter of +-15
codes, and a three-level quantizer at that limiter's boundary steps the integral bank, with the filter
giving the step back (anti-windup). In lock the quantizer rests, the proportional bank alone sets the loop
gain, and the bandwidth stays put as the integral code wanders. A band search, a gain calibration from the
DCO's measured period and proportional step, lock detection and a band hand-over complete the logic.

## 3. Block diagram

```
REF_IN -> refbuf --REF--> tdc (32-stage line, 32 sense-amp flops on DIVR) --Q[31:0]--> logic (REFB)
                  \-REFB------------------------------------------------------------->  decode, filter,
                                                                                         limiter -> P
  DIVR <- retime <- div (4 x TSPC 2/3, N = 16 + NSEL) <- dco (3-stage ring,  <-- BAND, I, P (code buffers)
                                                          band/I/P banks) --> clkgate --> outbuf --> CLKOUT (20 fF)
                                                                                 ^ LOE (OUT_EN: LOCK or CTRL.OUT_ON)
```

Domains: the DCO and the output buffer on VDDA; the reference buffer, TDC, divider, retime flop, the 23
code buffers and the logic on VDDD (section 4.3).

## 4. Pins and supplies

### 4.1 Analog top level (`spice/adpll.sp`, subcircuit `adpll`)

| pin | dir | domain | function |
|---|---|---|---|
| REF_IN | in | VDDD | 250 MHz reference, rail to rail; characterised fed through 200 ohm with 100 ps edges. REF's duty after the buffer 50.08 / 50.04 / 50.11 % at tt / ss / ff (schematic, div bench). |
| CLKOUT | out | VDDA | output clock, N x f_ref, into the clock spine's input; characterised into 20 fF (times the corner's capacitor scale). Held low while LOE is low, once the supplies are up (it can pulse during power-up: section 6.1): the clock gate (cell clkgate, design review R27) opens and closes it only while the DCO is low, whole pulses only, 2.2 to 3.2 DCO periods after LOE rises and 1.7 to 2.8 after it falls (schematic, bench clkgate, runs build/runs/clkgate_*, by hand, 22 Dec). |
| REFB | out | VDDD | the logic's clock: REF inverted, from the reference buffer. To `adpll_logic.refb`. |
| DIVR | out | VDDD | retimed divider output: the sense-amp flops' clock and the logic's edge count. To `adpll_logic.divr`. |
| Q0..Q31 | out | VDDD | TDC thermometer word from the sense-amp flops, stable from DIVR's edge. To `adpll_logic.q_tdc[31:0]`. Each Q has a weak hold latch: see review_R32. |
| LB0..LB5 | in | VDDD | BAND code, one code buffer a bit; input load 4, 8, 16, 32, 64, 128 gate fins (the logic's BAND[5] output cell must drive 128 fins). |
| LI0..LI6 | in | VDDD | integral code I; input load 2, 2, 2, 4, 4, 6, 10 gate fins. |
| LP0..LP4 | in | VDDD | proportional code P (0 to 30, 15 the centre); input load 2, 2, 2, 2, 4 gate fins. |
| LNS0..LNS3 | in | VDDD | NSEL = N - 16; 4 gate fins each. |
| LCAL | in | VDDD | CAL: 1 sends the DCO down the TDC line and clocks the flops with REF (calibration); 4 gate fins. |
| LOE | in | VDDD | output enable (the logic's out_en: LOCK or CTRL.OUT_ON), into the clock gate through its code buffer; asynchronous to the DCO (the gate synchronises it); 4 gate fins. |
| VDDA_PAD | supply | VDDA | the DCO domain's supply bumps. |
| VDDD_PAD | supply | VDDD | the digital domain's supply bumps. |
| VSS | ground | both | ground; each domain returns its current through its own ground bumps (section 4.3). |

Every code bit passes a code buffer sized to its bit's load (design review R20): the band bits switch
within 1.6 ps of each other at every corner (schematic, `make carry`, runs in build/carry/<corner>/).

### 4.2 Logic (`rtl/adpll_logic.sv`, module `adpll_logic`)

Everything runs on REFB's rising edge; the DIVR edge count crosses to REFB in Gray code.

| port | dir | width | function |
|---|---|---|---|
| refb | in | 1 | logic clock, 250 MHz, from the analog REFB |
| divr | in | 1 | retimed divider output, from the analog DIVR (clocks the Gray edge counters) |
| rstn | in | 1 | asynchronous reset, active low: every register to its default, sequencer IDLE. No reset synchroniser inside: release it synchronously to REFB (recovery and removal in the Liberty timing models) |
| q_tdc | in | 32 | TDC word, from Q0..Q31 |
| reg_we | in | 1 | register write enable, sampled on REFB's rising edge |
| reg_addr | in | 3 | register address (section 5) |
| reg_wdata | in | 32 | write data |
| reg_rdata | out | 32 | read data, combinational from reg_addr |
| band | out | 6 | BAND, to LB0..LB5 |
| icode | out | 7 | I, to LI0..LI6 |
| pcode | out | 5 | P (0 to 30, 15 the centre), to LP0..LP4 |
| nsel | out | 4 | N - 16, to LNS0..LNS3 |
| cal | out | 1 | TDC calibration mode, to LCAL |
| lock | out | 1 | LOCK (also STATUS bit 0); falls at once when the reference watchdog sees REF stopped |
| cal_fail | out | 1 | CAL_FAIL (also STATUS bit 1) |
| ref_lost | out | 1 | REF_LOST (also STATUS bit 25): the reference was lost (sticky until cleared), or is lost now |
| out_en | out | 1 | CLKOUT's enable to the clock gate (also STATUS bit 26): LOCK or CTRL.OUT_ON (the gate itself: review_R27) |
| e_q, q_q, sat_q, state | out | 7, 2, 1, 3 | observation for benches: the error, quantizer output and saturation of the last update, the sequencer state |

The register port is synchronous to REFB, so the reference must run for any register access, and the
integration brings its register bus into the REFB domain. The logic sits on VDDD; its cell supply pins, pin
placement and output drive come with the LEF abstract and the Liberty timing models.

Logic implementation (stock OpenROAD flow on ASAP7, LVT cells; routed netlist):

| figure | value | source |
|---|---|---|
| standard cells (fill, tap and decap left out) | 47915 | routed netlist, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |
| cell area | 4983.9 um^2 | routed layout, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |
| worst setup slack, slow Liberty corner, 5 % derate (row setup_slack, >= 0 ps) | 85.5 ps | routed netlist, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |
| worst hold slack, fast Liberty corner, 5 % derate (row hold_slack, >= 0 ps) | 22.5 ps | routed netlist, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |
| violations after detailed routing (row route_violations, 0) | 0 | routed layout, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |
| power at 250 MHz, typical Liberty, stated activity (the TDC word 0.05 a bit a cycle, register port idle, 0.1 elsewhere): an estimate | 6.98 mW | routed netlist, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |
| the band-search count's Gray crossing, worst slack under its 800 ps bound from DIVR's clock, all eight bits (design review R10) | 416.9 ps | routed netlist, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |

Integration views, written by `make flow` into `build/flow/results/asap7/adpll_logic/base/` (not committed):
the routed netlist `6_final.v`, the LEF abstract `adpll_logic.lef` and the Liberty timing models
`adpll_logic_slow.lib` and `adpll_logic_fast.lib`; they stand for the logic as routed.

### 4.3 Supplies (design review R17)

Both domains at 0.7 V +-5 %. Each is pad -> package (R, L) -> bump -> on-die grid -> rail, with on-die
decoupling; every loop deck carries this network. Values and their reasons stand in `spice/adpll.sp`.

| domain | blocks | package (loop) | grid | decoupling | ripple at f_ref in lock, tt / ss / ff (schematic) |
|---|---|---|---|---|---|
| VDDA | DCO, output buffer (currents at f_DCO only) | 0.1 nH, 50 mohm | 0.3 ohm | 300 pF MOS decap (about 0.02 mm^2), ESR 0.8 ohm | 0.0008 / 0.0002 / 0.0001 mV (3.83 / 2.94 / 6.08 mV peak to peak) |
| VDDD | refbuf, TDC, divider, retime, 23 code buffers, logic | 0.1 nH, 50 mohm | 0.3 ohm | 500 pF MOS decap (about 0.035 mm^2), ESR 0.55 ohm | 0.367 / 0.304 / 0.338 mV (1.46 / 1.16 / 2.05 mV peak to peak) |

Each domain's series R L C is critically damped at the nominal R and C. Requirements on the integration:

- **Separate grounds.** Each domain's package R and L are loop values: the DCO domain needs its own
  ground bumps beside its supply bumps. With one shared ground path (0.1 nH, 50 mohm) the DCO saw 0.8 to
  1.0 mV at f_ref and the reference spur read -30.5 to -34.9 dBc against the -32 dBc row (open loop at tt,
  schematic, run build/h1/ab). The substrate between the grounds is not modelled (supply_ground_network).
- **Nothing at f_ref on VDDA.** DCO supply pushing at the 6.5 / 4.0 GHz codes: 16.32 / 10.32 MHz/mV at tt,
  15.03 / 10.16 at ss, 15.23 / 9.71 at ff (schematic, dco bench). 1 mV of 250 MHz ripple on VDDA gives a
  reference spur of about -30 dBc. With the DCO on VDDD instead, the spur read -38.4 dBc (open loop, tt).
- **Decap area** as in the table, beside the ring (VDDA) and in the logic's fill (VDDD).

### 4.4 Operating conditions

| corner | process | supply | temperature | R, C scale | wire load a net |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | 1.0, 1.0 | 0.15 fF |
| ss | ss | 0.665 V | 125 C | 1.2, 1.2 | 0.15 fF (x 1.2) |
| ff | ff | 0.735 V | -40 C | 0.8, 0.8 | 0.15 fF (x 0.8) |

On this kit the slow corner is hot and the fast one cold. Mismatch: 12 mV sigma threshold offset on every
device (tdc_dnl).

## 5. Register map (`rtl/regs.sv`)

32-bit words, eight addresses. Writes on REFB's rising edge with reg_we; reads combinational. Bits not in
the map read 0 and are not stored. RSTN sets every register to its reset value.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0 | CTRL | rw | 0 | [0] EN, [1] PRESET, [2] GAIN_OVR, [3] OUT_ON (CLKOUT's enable whatever LOCK: bring-up and test) |
| 1 | NSEL | rw | 26 | [4:0] N. A write outside 16..26 is refused (the register keeps its value) and sets NSEL_ERR; a valid write clears it |
| 2 | PRESET | rw | BAND 32, I 64, P 15 | [5:0] BAND, [12:6] I, [17:13] P (a P above 30 loads as 30) |
| 3 | PRESET_S | rw | 0 | [15:0] integrator preset, signed, P codes with 8 fraction bits |
| 4 | GAIN_AB | rw | a 5530, b 1108 | [15:0] a, P codes per TDC code, 12 fraction bits (1.350); [31:16] b, 16 fraction bits (0.01691) |
| 5 | GAIN_K | rw | K_I/K_P 28836, KB_I 27 | [15:0] K_I/K_P, 12 fraction bits (7.040); [22:16] KB_I, the band step in I codes |
| 6 | STATUS | r, bit 25 write-one-to-clear | - | [0] LOCK, [1] CAL_FAIL, [2] NSEL_ERR, [5:3] state (0 IDLE, 1 SEARCH, 2 ACQ, 3 CAL, 4 TRACK), [11:6] BAND, [18:12] I, [23:19] P, [24] KB_KEPT, [25] REF_LOST (sticky; a write with bit 25 set clears it, unless the watchdog still sees REF lost; every other bit of a STATUS write is ignored), [26] OUT_EN, [27] REF_LOST_NOW (the watchdog's flag) |
| 7 | CALRES | ro | - | [15:0] P_T, the DCO period in TDC steps, 8 fraction bits; [31:16] k_P = df_P / f_ref, 20 fraction bits |

Notes:

- The gain reset values are set for a loop gain G = 0.10 at the tt operating codes (kp 0.904 MHz,
  ki 6.37 MHz, TDC step 7.52 ps, N = 26; `rtl/dlf.sv`). The calibration replaces them unless GAIN_OVR
  = 1; they stay in use after CAL_FAIL and in the warm start.
- Gains written while the loop runs act on later increments only (the integrator holds s, not a raw sum):
  no jump of P, I or the integrator (RTL around the model, logic bench case gains).
- KB_KEPT: the last calibration's band step fell outside 8..88 I codes and KB_I was kept (the register's or
  the last calibration's); a, b and K_I/K_P still apply.
- N is read by the divider as NSEL = N - 16. No bench changes N while the loop runs: change N with EN = 0
  and start again.

## 6. Start-up sequence and modes

Sources: `rtl/seq.sv`, the header of `rtl/adpll_logic.sv`, and *ADPLL core clock IP: architecture and
budgets*, section 5.

### 6.1 Cold start (CTRL = EN)

| step | state | what happens | time (reference cycles at 250 MHz) |
|---|---|---|---|
| 1. supplies and reference | - | VDDA, VDDD up; REF_IN running (REFB clocks the logic). The ring oscillates from power-up. CLKOUT can carry pulses while the supplies ramp and for a few DCO cycles after, because the clock gate's flops are dynamic and power up in either state. From then on CLKOUT stays low until out_en (LOCK, or CTRL.OUT_ON) rises. | - |
| 2. reset | IDLE | RSTN low: registers to reset, sequencer IDLE, edge counts equal. No unknown output bit after reset (RTL, reset test in Icarus). Codes show mid-scale (BAND 32, I 64, P 15), or PRESET's codes once CTRL.PRESET = 1. | - |
| 3. configure | IDLE | write NSEL (N), and optionally GAIN_AB, GAIN_K, CTRL.GAIN_OVR | one edge a write |
| 4. enable | IDLE -> SEARCH | write CTRL = EN (PRESET = 0): band search starts at the next edge | 1 |
| 5. band search | SEARCH | binary search on BAND, I = 64, P = 15, counting DIVR edges over windows of 32 (bits 5 to 2), 64 (bit 1) and 128 (bit 0) reference cycles; ends on the band nearest the target | 332 (1.33 us) |
| 6. acquisition | ACQ | while the error is saturated the gear moves I one code a cycle at most with P at a limiter end, the integrator frozen; inside the TDC line the linear loop with 8 times the integral gain. Leaves after 16 quiet cycles (\|e\| <= 4, q = 0). Back to SEARCH when I sits at an end for 64 cycles or after 1024 cycles | plan 150 (0.6 us); not measured on its own (the whole cold start is the row: coldstart_budget) |
| 7. calibration | CAL | the first time only, unless GAIN_OVR: loop open, CAL = 1; P_T from both DCO half periods, k_P, K_I/K_P and the band step from forced drifts of P and I (rtl/cal.sv); results in CALRES. Fails (CAL_FAIL, register gains kept) with no complete half period in 512 cycles, P_T outside 8..64 steps, k_P outside 0.0004..0.012, a >= 16, K_I/K_P outside 1..16, or a word without a transition | 134 to 160 at tt (0.54 to 0.64 us, model, run build/logic-model), up to 285 where the DCO's period is long against the line |
| 8. relock | ACQ -> TRACK | acquisition from the codes calibration started on, then the linear loop | plan 0.3 us; not measured on its own |
| 9. lock | TRACK | LOCK after 32 consecutive cycles with \|e\| <= 2 and q = 0 | 32 |

The specification's cold_start row (to within +-2 TDC LSB, the worst of N = 16 and 26 and eight start
phases) reads 3.660 / 3.612 / 4.272 us at tt / ss / ff (model), against 5 us; LOCK rises at the earliest
31 cycles (124 ns) after the first of the quiet updates that figure counts.

### 6.2 Modes

| mode | CTRL | behaviour | gains in use |
|---|---|---|---|
| disabled | EN = 0 | IDLE: the codes show PRESET's codes (PRESET = 1) or mid-scale, every edge; the DCO runs at those codes. EN = 0 returns to IDLE from any state | - |
| cold start, calibrated | EN | 6.1, all steps | calibrated; the registers' after CAL_FAIL |
| cold start, register gains | EN, GAIN_OVR | 6.1 without step 7 | GAIN_AB, GAIN_K |
| warm start (preset) | EN, PRESET | CTRL written at REFB edge k: the PRESET codes, PRESET_S integrator and register gains load at k + 1, edge counts made equal; k + 2 is the first filter update. No band search, no calibration. Until LOCK first rises, saturation does not send it back to acquisition. The closed-loop benches start this way | GAIN_AB, GAIN_K |
| tracking | (TRACK) | the linear loop; band hand-over with LOCK high: when an update takes I to 112 or above (16 or below), BAND steps by one and I moves by the band step in the same edge, LOCK held, two corrections of I follow from the error's slope; 16 cycles between hand-overs | as above |
| loss of lock | (TRACK) | after 8 consecutive saturated updates with LOCK high: LOCK falls and the sequencer returns to acquisition on the band and codes it has, then TRACK (band search only where acquisition fails: I at an end for 64 cycles, or 1024 cycles); calibration is not repeated (a new cold start, EN 0 then 1, repeats it). A single missing or extra reference edge in lock (a count difference of one with the TDC word inside the line) is taken as a slip: LOCK holds (design review R25) | unchanged |
| reference lost | any | a watchdog on the DCO side (DIVR) sees REF's edges stop: LOCK and OUT_EN fall about 3 reference periods after the first missing edge (RTL around the model: 3.02 to 3.04), REF_LOST rises with them and stays until cleared; the codes hold while REF is away (REFB stops). When REF returns the loop reacquires by itself: acquisition on the codes it has from ACQ or TRACK (relock 0.75 to 1.22 us from the return in the logic bench, RTL around the model, build/lb_final), band search again from SEARCH, acquisition and a new calibration from CAL | unchanged |

Gain calibration runs once per enable, at start-up: a later temperature change is tracked by the
integral bank and the hand-over, not by the gains (review_R28).

## 7. Specification by corner

Run: CI's sign-off run of commit d778211 for every figure, except where the row names CI's run of commit
6495df3 (the model bench's rows, after the fit's TDC decks started from their operating point). Each cell gives the figure and, in brackets,
its margin to the limit (positive: inside; for a window, to its nearer end). A limit marked tt is judged
at tt alone, as the specification states.

### 7.1 Rows of the specification (`signoff/adpll.limits.toml`)

| row | limit | tt (margin) | ss (margin) | ff (margin) | source, bench |
|---|---|---|---|---|---|
| dco_low_end: lowest DCO frequency | <= 3.8 GHz | 1.828 (1.972) | 1.054 (2.746) | 3.344 (0.456) | schematic, dco |
| dco_high_end: highest DCO frequency | >= 6.7 GHz | 11.84 (5.14) | 7.286 (0.586) | 18.99 (12.29) | schematic, dco |
| band_overlap: least adjacent-band overlap | >= 25 % | 43.98 (18.98) | 36.69 (11.69) | 40.00 (15.00) | schematic, dco |
| tdc_step: mean TDC step | <= 14 ps | 7.588 (6.412) | 10.547 (3.453) | 5.766 (8.234) | schematic, tdc (gear), the circuit of issue 28 by hand (runs build/lead/tdc_tt, tdc_ss, tdc_ff, 23 Dec; CI's run of commit c0f35b1 read the same) |
| tdc_range: span before saturation | >= 150 ps | 235.24 (85.24) | 326.95 (176.95) | 178.75 (28.75) | schematic, tdc (the same runs) |
| tdc_dnl: worst DNL, ten draws of 12 mV on every TDC device, before trim | <= 0.5 LSB | 0.302 (0.198) | 0.292 (0.208) | 0.396 (0.104) | schematic, tdc_mismatch (CI's run of commit c0f35b1; by hand 0.270 at ss -40 C, run build/tdcfix/mm_after_ss_m40); it reads under the TDC's own thresholds (tdc_mismatch_ramp_agreement) |
| tdc_dnl_thresholds: DNL from the TDC's own thresholds, draw 0 (at ss also at -40 C) | <= 0.5 LSB | 0.165 (0.335) | 0.202 (0.298); 0.215 (0.285) at -40 C | 0.183 (0.317) | schematic, tdc_thresholds by hand (runs build/lead/thr_tt, thr_ss, thr_ff, thr_ssm40, 23 Dec; CI's run of commit c0f35b1 read the same); draws 1 to 9 pending (tdc_thresholds_coverage) |
| bw_n16: bandwidth after calibration, N = 16 | 4 to 6 MHz | 5.220 (0.780) | 4.978 (0.978) | 4.956 (0.956) | model, model (CI's run of commit c0f35b1: the fit on the TDC of issue 28, its TDC decks under gear) |
| bw_n26: the same, N = 26 | 4 to 6 MHz | 4.991 (0.991) | 5.012 (0.988) | 5.165 (0.835) | model, model (the same run) |
| peaking_n16 | <= 2 dB | 0.810 (1.190) | 0.735 (1.265) | 0.780 (1.220) | model, model (the same run) |
| peaking_n26 | <= 2 dB | 0.723 (1.277) | 0.807 (1.193) | 0.794 (1.206) | model, model (the same run) |
| random_jitter, 10 kHz to 100 MHz at 6.5 GHz (estimate) | <= 5 ps | 0.707 (4.293) | 1.048 (3.952) | 0.495 (4.505) | model: jitter budget from schematic ISF, .noise and device noise (the same run) |
| cold_start: to within +-2 LSB, worst of N = 16, 26 and eight start phases | <= 5 us | 3.456 (1.544) | 3.292 (1.708) | 4.364 (0.636) | model, model (the same run) |
| lock_typical: largest code error in the held windows | <= 2 LSB, tt | 1 (1) | - | - | schematic, loop (CI's run of commit c0f35b1): settling run 1 over 32 held cycles (settled in 29), transistor cycles 0 over 10 |
| lock_every_corner: the same at every corner | <= 2 LSB | 1 (1) | 1 (1) | 1 (1) | schematic, loop (CI's run of commit c0f35b1): settling run 1 / 1 / 1, transistor cycles 0 / 1 / 1 |
| reference_spur at 6.5 GHz in lock, with the supply network | <= -32 dBc | -68.19 (36.19 dB) | -70.52 (38.52 dB) | -48.17 (16.17 dB) | schematic, loop: transistor cycles (CI's run of commit c0f35b1); ff holds a tone of the simulator's pacer (pending spur_ff_pacer_bound) |
| power: supply power in lock at 6.5 GHz, at the pads | <= 32 mW, tt | 9.128 (22.872) | (5.904, not judged) | (12.799, not judged) | schematic, loop (CI's run of commit c0f35b1): transistor cycles' held window; includes the logic's stated load, 0.49 mW at tt |
| model_agreement: model against transistors, response to a 12-step reference phase step | <= 20 % | 4.87 (15.13) | 4.35 (15.65) | 2.16 (17.84) | model against schematic, loop (CI's run of commit c0f35b1) |
| logic_bench: failed checks around the model, with the case where calibration can't succeed | 0, tt | 0 (met) | - | - | RTL around the model with the ss and ff block parameters, logic |
| reset_test: unknown output bits after reset | 0, tt | 0 (met) | - | - | RTL in Icarus, logic |
| setup_slack, slow Liberty corner, 5 % derate | >= 0 ps, tt | 85.5 (85.5) | - | - | routed netlist, flow (CI's run of commit cc4c306) |
| hold_slack, fast Liberty corner, 5 % derate | >= 0 ps, tt | 22.5 (22.5) | - | - | routed netlist, flow (CI's run of commit cc4c306) |
| route_violations after detailed routing | 0, tt | 0 (met) | - | - | routed layout, flow (CI's run of commit cc4c306) |

Stretch rows (printed, gating nothing):

| row | window | tt (margin) | ss (margin) | ff (margin) | source |
|---|---|---|---|---|---|
| random_jitter_stretch (estimate) | <= 3.5 ps | 0.707 (2.793) | 1.048 (2.452) | 0.495 (3.005) | model (CI's run of commit c0f35b1) |
| bw_n16_stretch | 4.5 to 5.5 MHz | 5.220 (0.280) | 4.978 (0.478) | 4.956 (0.456) | model (the same run) |
| bw_n26_stretch | 4.5 to 5.5 MHz | 4.991 (0.491) | 5.012 (0.488) | 5.165 (0.335) | model (the same run) |

### 7.2 Rows of the project's own (`signoff/adpll.toml`)

| row | limit | tt (margin) | ss (margin) | ff (margin) | source, bench |
|---|---|---|---|---|---|
| output_duty at CLKOUT, 6.5 / 4.0 GHz codes (design review R22) | 45 to 55 % | 50.92 / 49.69 (4.08) | 52.20 / 49.86 (2.80) | 50.52 / 49.72 (4.48) | schematic, div: the real DCO through the enabled clock gate into the output buffer and 20 fF (by-hand runs build/runs/div_*, 22 Dec) |
| clkgate_runts: runts across 64 enable changes (design review R27) | 0 | 0 | 0 | 0 | schematic, clkgate: the real DCO at 6.5 GHz and 7.7 GHz (ss: its top, 7.26), EN through a code buffer (by-hand runs build/runs/clkgate_*, 22 Dec) |
| clkgate_toggle_faults | 0 | 0 | 0 | 0 | schematic, clkgate (the same runs) |
| clkgate_duty, 6.5 GHz / top | 45 to 55 % | 50.89 / 51.50 (3.50) | 52.16 / 52.89 (2.11) | 50.58 / 50.96 (4.04) | schematic, clkgate (the same runs) |
| clkout_fmax: CLKOUT's highest frequency while enabled over N f_ref, worst of N = 16, 26 (design review R27) | <= 1.02 | 1.001892 (0.018) | 1.001968 (0.018) | 1.001616 (0.018) | model, model bench with the clock gate's model, every run from reset (CI's run of commit cc4c306) |
| clkout_fmax_relock: the same through a relock after a 1 ns REF step | <= 1.02 | 1.000216 | 1.000359 | 1.000160 | model (the same runs) |
| clkout_edges_off: CLKOUT's edges with the enable off, after the gate's latency | 0 | 0 | 0 | 0 | model (the same runs) |
| retime_setup_margin, N = 16, 22, 26 | >= 10 ps | 59.4 (49.4) | 47.5 (37.5) | 64.4 (54.4) | schematic, div |
| retime_hold_margin, N = 16, 22, 26 | >= 10 ps | 72.1 (62.1) | 75.5 (65.5) | 71.7 (61.7) | schematic, div |

### 7.3 Further figures (no limit)

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| 6.5 GHz operating codes: band, I (dco bench) | 47, 67.7 | 62, 72.9 | 25, 53.8 | schematic, dco (ideal supply) |
| kp / ki at the 6.5 GHz codes | 0.956 / 6.372 MHz | 1.464 / 8.752 MHz | 0.547 / 3.788 MHz | schematic, dco |
| 6.5 GHz band in the loop deck (with the supply network) | 47 | 63, the top band (I 53) | 25 | schematic, loop's own sweep |
| output frequency over the held window (target 6.5 GHz) | 6.49943 GHz | 6.49835 GHz | 6.49954 GHz | schematic, transistor cycles (26 DCO periods in every held cycle) |
| calibrated loop gain's error, N = 16 / 26 (plan +-8 %) | +4.0 / +2.0 % | +3.8 / +3.3 % | -2.6 / -1.2 % | model (CI's run of commit 6495df3) |
| largest spur at any offset up to f_ref/2 (design review R23) | -39.26 dBc at 7.8 MHz | -31.70 dBc at 24.9 MHz | -36.58 dBc at 7.8 MHz | schematic: settling run's codes (7.8 MHz grid) or the transistor cycles' ten held cycles (25 MHz grid), the larger (spur_any_window) |
| free-running DCO L(1 MHz), 1/f^3 corner (estimate; plan <= -84 dBc/Hz, <= 1 MHz) | -98.3 dBc/Hz, 0.32 MHz | -96.4, 0.20 | -100.8, 0.51 | model: jitter budget |
| TDC flops' aperture, settling / whole deck | +0.76 / +0.63 LSB | +0.76 / +0.63 LSB | +1.36 / +1.63 LSB | schematic, loop's aperture runs |

## 8. Jitter and phase noise (estimate)

Random jitter, 10 kHz to 100 MHz at 6.5 GHz, from the IP's own sources with an ideal reference: ISF from
charge kicks of the schematic ring, .noise at bias points through the cycle, TDC and proportional-bank
quantization, and the refbuf, line and retime edges, each shaped by the fitted model's closed loop at the
calibrated gain (jitter budget, `budget/`; its tests on known spectra pass, 19 of 19).

| term (plan share) | tt | ss | ff |
|---|---|---|---|
| DCO (1.9 ps) | 0.251 ps | 0.325 ps | 0.182 ps |
| TDC quantization (0.7 ps) | 0.531 ps | 0.732 ps | 0.397 ps |
| proportional-bank quantization (0.6 ps) | 0.374 ps | 0.653 ps | 0.211 ps |
| refbuf, TDC line and retime edges (0.5 ps) | 0.070 ps | 0.114 ps | 0.043 ps |
| sum (row random_jitter, <= 5 ps; stretch 3.5 ps) | 0.700 ps | 1.040 ps | 0.487 ps |

Not in these figures: the reference's own phase noise (no reference profile has been run through the
budget; in band it reaches the output raised by 20 log10 N, 28.3 dB at N = 26); the loop's deterministic
idle wander and tones in lock (review_R29); the supply's ripple, which is deterministic and shows in the
reference spur.

![Phase noise by source at ss](phase_noise_by_source.png)

*Figure 1. Phase noise by source at ss, 6.5 GHz: model estimate from schematic ISF and device noise,
run build/lead/model_ss (21 Dec 2026, outside CI; `make jitter-plot`). Its terms (0.322 / 0.737 / 0.649 /
0.115 ps, sum 1.040 ps) lie within 0.005 ps of CI's run of commit d778211 at ss.*

## 9. Power by block

At 6.5 GHz in lock unless stated. The block figures come from the block benches on an ideal supply at the
bench's codes, so they do not add up to the pad figure; the loop bench reads both pads together and does
not split them by domain.

| block | domain | tt | ss | ff | source (CI's run of commit d778211) |
|---|---|---|---|---|---|
| DCO: ring, banks, taps (6.5 GHz band, I = 64, P = 0) | VDDA | 8.673 mW | 5.437 mW | 12.379 mW | schematic, dco |
| output buffer into 20 fF, 6.5 / 4.0 GHz codes | VDDA | 88.7 / 55.2 uW | 90.8 / 55.9 uW | 87.6 / 51.7 uW | schematic, div |
| clock gate at 6.5 GHz, enabled / disabled (into the output buffer's first stage) | VDDA | 8.0 / 5.6 uW | 7.2 / 5.1 uW | 9.4 / 6.6 uW | schematic, clkgate (by-hand runs build/runs/clkgate_*, 22 Dec) |
| TDC: line, VM divider, clock buffer, 32 sense-amp flops, at 250 MHz | VDDD | 23.7 uW | 22.0 uW | 29.0 uW | schematic, tdc (one reference cycle); these are of the earlier VM inverter without the clock buffer: with the divider (its static 29 uA at tt) and the buffer 37.2 / 32.0 / 47.3 uW (runs build/tdcfix/tdc_C, by hand, 23 Dec) |
| divider, N = 26 | VDDD | 14.9 uW | 13.4 uW | 17.8 uW | schematic, div |
| retime flop | VDDD | 4.7 uW | 4.3 uW | 5.4 uW | schematic, div |
| reference buffer (with the div bench's load) | VDDD | 0.6 uW | 0.6 uW | 0.6 uW | schematic, div |
| 24 code buffers | VDDD | not measured alone | | | in the pad figure |
| logic, stated load in the loop decks (4 pF a REFB edge, from generic synthesis) | VDDD | 0.49 mW (estimate) | | | `spice/adpll.sp`, logic_load |
| logic, from the flow at 250 MHz (typical Liberty, stated activity: an estimate) | VDDD | 6.98 mW | - | - | routed netlist, flow bench, CI's run of commit cc4c306 (the by-hand run build/lead/flow read the same) |
| **whole IP at the pads** (row power, <= 32 mW at tt) | both | **9.107 mW** | 5.886 mW | 12.772 mW | schematic, loop: transistor cycles' held window, logic's stated load included |
| whole IP with the flow's logic power in place of the stated load | both | 14.92 mW | - | - | the pad figure less 0.49 mW plus the flow's estimate (tt) |

Plan (*architecture and budgets*, section 3, tt): DCO 8 mW, TDC 1, divider 1, retime 0.3, refbuf 0.1,
outbuf 1: at most 11.4 mW for the transistor blocks.

## 10. Margins: every wire load doubled

No analog block is drawn on this kit, so `make margins` stands in for layout by doubling every local net's
wire load (0.15 to 0.30 fF, times the corner's capacitor scale) and rerunning the dco, tdc, div, model and
loop benches (table: *Margins: every wire load doubled*, `docs/margins.md`).

**These figures are of older circuits.** Every doubled-wire run is of commit 9383f37's circuits and
benches, and its nominal column is CI's run of commit 9383f37, not d778211: they predate the TDC's VM
reference (tdc_vm with 100 fF), the dco bench's per-bit code buffers and the loop bench's later settings.
The margins target has not run on the current circuits (margins_doubled_wire, review_R30).

| figure (source) | tt: nominal -> doubled | ss: nominal -> doubled | ff: nominal -> doubled |
|---|---|---|---|
| DCO highest frequency (schematic) | 11.84 -> 11.41 GHz (-3.6 %) | 7.286 -> 6.988 GHz (-4.1 %) | 18.99 -> 18.42 GHz (-3.0 %) |
| DCO lowest frequency (schematic) | 1.828 -> 1.828 GHz | 1.054 -> 1.054 GHz | 3.344 -> 3.344 GHz |
| band overlap (schematic) | 43.97 -> 37.39 % | 42.22 -> 36.99 % | 40.08 -> 33.21 % |
| supply pushing, 6.5 GHz code (schematic) | 16.32 -> 16.25 MHz/mV | 15.03 -> 14.88 | 15.23 -> 15.23 |
| TDC step (schematic) | 7.524 -> 9.467 ps (+25.8 %) | 10.51 -> not shown | 5.669 -> 6.728 ps (+18.7 %) |
| TDC range (schematic) | 233.3 -> 293.5 ps | 325.9 -> not shown | 175.7 -> 208.6 ps |
| bandwidth N = 16 / 26 (model) | 4.942 / 5.154 -> 5.075 / 4.945 MHz | 5.041 / 5.114 -> 5.114 / 5.058 MHz | 5.121 / 4.96 -> not shown |
| peaking N = 16 / 26 (model) | 0.630 / 0.736 -> 0.672 / 0.781 dB | 0.719 / 0.576 -> 0.765 / 0.813 dB | 0.747 / 0.727 -> not shown |
| random jitter (model, estimate) | 0.699 -> 0.757 ps | 1.040 -> 1.119 ps | 0.487 -> not shown |
| reference spur (schematic) | -67.91 -> -68.50 dBc | -64.28 -> not shown | not shown (nominal and doubled) |
| largest spur at any offset (schematic) | -57.65 -> -35.28 dBc (at 7.8 MHz) | -31.91 -> not shown | not shown |
| code error, held window (schematic) | 1 -> 1 LSB | 1 -> not shown | not shown |
| power in lock (schematic) | 9.117 -> 9.171 mW (+0.6 %) | 5.894 -> not shown | not shown |
| CLKOUT duty, 6.5 / 4.0 GHz (schematic) | 50.27 / 49.26 -> 50.32 / 49.32 % | 51.07 / 49.16 -> 51.35 / 49.37 % | 50.09 / 49.43 -> 50.21 / 49.48 % |

Not shown, with the reason (as `signoff/pending` states it): at ss the tdc bench read thermometer faults
and unresolved flops and printed no step or range; the loop at ss found the whole deck 33 proportional
codes from 6.5 GHz at its preset and stopped (the bench's retuning of I came after that run); at ff the
model bench's jitter deck stopped on "timestep too small" (no bandwidth, peaking or jitter) and the loop
stopped in its pre-run. Design review R30's targets, a TDC step of at most 12 ps and a DCO top of at
least 7.4 GHz at ss with doubled wires, are not shown; the last figure at ss, 6.988 GHz, is under the
second target though above the 6.7 GHz row.

## 11. Plots

![DCO tuning at tt](dco_tuning_tt.png)

*Figure 2. DCO tuning at tt: frequency against band code at I = 0, 64, 127 (P = 0). Schematic, dco bench
(`signoff sim`, 20 Dec 2026), drawn by `benches/plot_dco.py`; a run before the code buffers were sized per
bit. CI's run of commit d778211 reads the same ends: 1.828 and 11.84 GHz.*

![Lock transient at tt](lock_transient_tt.png)

*Figure 3. Lock transient at tt, 6.5 GHz, N = 26: error, P and I after loop closure on a 12-step phase
error. Schematic, the whole transistor loop with the supply network of design review R17 (`make`, run
loop_tt, 21 Dec 2026, a clone at commit 371084a): settled in 31 cycles, within 1 LSB over 32 held cycles,
reference spur -64.40 dBc, 9.108 mW, 33.7 minutes.*

![Dual path at tt](dual_path_tt.png)

*Figure 4. The dual path at tt: the integral code preset 4 codes above the sweep's and the integrator at
its limit, no phase step. P rides the limiter's lower end while the quantizer steps I down, then P comes
inside the limiter and I holds. Schematic, the whole transistor loop (`make dualpath`, run dualpath_tt,
20 Dec 2026), before the supply network.*

![Routed layout of the logic](logic_layout.png)

*Figure 5. The logic's routed layout, stock OpenROAD flow on ASAP7: routed layout, the by-hand run
build/lead/flow (22 Dec, `python3 flow/flow.py --png`, the sources of CI's run of commit cc4c306, which
read the same figures); the flow's own picture, scaled.*

## 12. Known limits

Every row of `signoff/pending`, grouped by what it means for integration, each with its key.

**Integration: floorplan, loads and output clock**

- `supply_ground_network`: the network holds no ground impedance shared by the two domains. The DCO
  domain needs its own ground bumps: with a shared ground path the spur read -30.5 to -34.9 dBc against
  -32 dBc (open loop, tt). The substrate between the grounds is not modelled.
- `review_R32`: each Q output has only a weak hold latch, and no deck loads Q with the logic's input and
  route (every deck uses the 0.15 fF wire load; the logic's stated input is about 1 fF a net before its
  route). The design review's tdc runs with Q loaded at 2 and 5 fF (ss, ff) moved no figure; larger
  loads, and DIVR high for one period at 7.3 GHz, were not run. Keep each Q net within 5 fF.
- Once the supplies are up, CLKOUT is gated until OUT_EN (design review R27, built: section 6 and rows clkgate_* and clkout_* in
  section 7.2). With CTRL.OUT_ON set the spine carries whatever the DCO runs at, 7.7 GHz at ff from reset:
  OUT_ON is for bring-up and test.

**Lock under reference events and band hand-over**

- Reference lost (design review R26, built): LOCK, OUT_EN and REF_LOST follow at once (section 6.2), but
  register writes are still lost while REF is away (the port is on REFB), so EN = 0 cannot stop the IP
  then; CLKOUT is gated with OUT_EN (unless CTRL.OUT_ON) while the DCO free-runs on the held codes. The first two
  REFB edges after REF's return update the codes once or twice on a saturated error before the sequencer
  holds them (RTL).
- One missing or extra reference edge (design review R25, built): LOCK holds (logic bench, RTL around the
  model: peak |e| 1 LSB at N = 16 and 26, ss and ff, build/lb_final). A 100 ps runt on REF_IN passes the
  refbuf whole (schematic at tt, run build/refbuf_runt); ss and ff not run.
- `handover_first_crossing` (design review R24, built in part): after a band hand-over the correction
  ignores a reference phase step. Once the direction's band step is learnt (from the second crossing on),
  the steps of +-12 TDC steps 2, 5 and 11 updates after a hand-over keep LOCK high and |e| <= 15 (logic
  bench, RTL around the model, run build/lead/logic_final2). At the first hand-over after calibration,
  where the calibrated band step is 1.3 to 6.8 I codes off the band's, a +12 step (and at ss, N = 16, a +8
  step) takes |e| to the line's end for 1 to 5 updates in 10 of those runs; LOCK holds, no band search.
- `band_switch_kick`: a band hand-over is not hitless: a band step kicks the ring by 2.1 to 4.6 TDC steps
  (about 16 to 34 ps at tt; schematic, runs carry_*_sized at tt) from the band bank's own
  switched capacitors. In lock this happens at each hand-over under temperature drift.

**Frequency range and tuning**

- `dco_top_band_ss`: at ss with the supply network 6.5 GHz falls in band 63, the top band: no hand-over
  upward there, and the margin to the range's top is thin (the row dco_high_end is met on an ideal supply).
- `integral_span_rule`: the integral bank spans 1.58 to 1.79 band steps at the slowest bands (dco bench)
  and 1.93 at ff's 4.0 GHz band (fit), against the plan's two: less room between a hand-over's landing
  and the opposite threshold than planned; band_overlap is met (36.69 % at worst).
- `review_R30`, `margins_doubled_wire`: with layout-like wire loads the DCO's top at ss and the TDC's step
  at ss are not shown on the current circuits (section 10).

**Loop dynamics and start-up**

- `coldstart_budget`: the cold start meets 5 us but not the plan's 3 us design target (3.660 / 3.612 /
  4.284 us at tt / ss / ff, model bench with the supply network, CI's run of commit 6495df3); the
  acquisition's and the relock's own times are not measured phase by phase. Allow 5 us from EN to lock.
- `review_R28`: the bandwidth after a temperature change in lock is not shown: calibration runs once, and
  the model is fitted at one temperature a corner. The design review estimates that heating from -40 to
  125 C at ff lowers the loop gain 8 to 11 % and the bandwidth from about 5.0 to 4.5 MHz. A new cold
  start (EN 0, then 1) recalibrates. With CAL_FAIL the register gains (set at tt) apply at every corner;
  the design review estimates the bandwidth at ff then at about 2.9 to 3.8 MHz, under the row.

**Spurs and noise**

- `spur_any_window`: the largest spur at any offset reads -31.70 dBc at 24.9 MHz at ss in the transistor
  cycles' ten held cycles, the window's first bin, where its slow phase wander lands; no window long
  enough to tell a tone from that wander has run. It has no limit in the specification.
- `spur_ff_pacer_bound`: the ff reference spur (-50.33 dBc) includes a tone of the simulator's own step
  control: in the held whole deck at ff (schematic, run build/hff/ff, 22 Dec) the pacer's own tone reads
  -52.24 dBc (paced -52.24, flat 2 ps -77.89), so the circuit's own spur in lock lies between -64.4 and
  -45.2 dBc, under the -32 dBc row, if the pacer's tone in lock equals the held deck's; the sign-off figure
  is still the sum.
- `review_R29`: the DCO's noise has no second method (its figure of merit, 165 to 166 dB, sits at the
  bound commonly given for CMOS rings), and the loop's idle tones are not measured by the project: the
  design review's noiseless model run in lock read DIVR's edge wandering 2.2 / 3.1 / 1.7 ps rms at tt /
  ss / ff with its largest tone at 1.8 to 2.7 MHz, -23.3 to -27.6 dBc at 6.5 GHz, inside the jitter band
  and outside the random-jitter estimate.
- `review_R31`: the jitter budget's noise deck stops at ss / -40 C (design review); ss / -40 C and
  ff / 125 C have no jitter estimate.

**Evidence behind the TDC and loop figures**

- `tdc_mismatch_ramp_agreement`: the full ramp (schematic, tt) reads draw 0 0.356 LSB against the
  mismatch bench's 0.247 (run build/mm/ramp_tt_d0, 21 Dec) and draw 4, tt's worst in CI, 0.373 LSB against
  the bench's 0.294 for that draw run alone (run build/hmm/ramp_tt_d4, 22 Dec). Draw 4's ramp is under the
  row, but the bench reads both ramped draws 0.08 to 0.11 LSB low (one cause found: its scans' VM sits 9 to 11 mV
  above its DC value), so another draw may be worse on the ramp: tt's margin is not confirmed.
- `tdc_ramp_vm_offset`: the tdc bench's absolute thresholds are read in short ramp cycles with VM 1.5 to
  3.4 mV above its DC value (at 250 MHz it settles back); the effect is not measured.
- `loop_aimed_step_ff`: at ff the transistor cycles' reference step reads -11 against the aimed -12
  (correction of the right sign); a clocked aperture deck at ff reads the aimed step as 11.97 codes, so
  the aim is not the cause: the held loop sits on the 16/17 code boundary, and a 12-step from there lands
  on the 4/5 boundary (design notes, the loop at ff, attempt 8).
- `known_trtol_xspice`: ngspice cuts its truncation-error tolerance from 7 to 1 in every deck with XSPICE
  devices (all loop decks); the settling decks' step control depends on it. No effect on the circuit.

## 13. What was run

| check | state |
|---|---|
| CI's run of commit d778211 | RTL test 127833 passed, 0 failed; co-simulation smoke run passed; event-driven model check 10 passed; model blocks' check 24 passed; jitter budget tests 19 passed; specification 22 of 25 items met; faults 3 of 3 caught (the saff fault at every corner, the band fault at tt and ss, the quantizer fault) |
| closed loop on transistors | in CI, the specification's two runs at every corner (a settling run with the oscillator, divider and retime event-driven and fitted at the corner, 726 transistors; twenty cycles of the whole 987-transistor deck started in lock). The whole transistor loop from the phase step ran to its end at every corner with the supply network (runs loop_tt, loop_ss, loop_ff, 21 Dec): settled in 31 cycles and held within 1 LSB at each; spur -64.40 / -67.46 / -51.50 dBc (ff's with the pacer's tone in it); 9.108 / 5.885 / 12.773 mW; 33.7 / 29.7 / 48.5 minutes |
| layout | none for the analog blocks on this kit (margins target as stand-in, section 10); the logic routed by the stock OpenROAD flow (flow bench, CI's run of commit 926157a): setup, hold and routing met |
| jitter | estimate only (section 8); no reference profile, no second method, no long run in lock |
| temperature in lock | not shown (review_R28) |

Further reading: the design notes (`docs/design-notes.md`, each block's failures and recorded runs), the
review table (`docs/review.md`), and the project's design documents *ADPLL core clock IP: architecture and
budgets* and the design review (findings R1 to R32).
