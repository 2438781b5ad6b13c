## TDC (block tdc)

Files: `cells/tdc_stage.sch`, `cells/saff.sch`, `cells/calmux.sch` (leaf cells, all three already in
`signoff/adpll.toml`'s `[library]`; no other cell is needed), `spice/tdc.sp` (the block),
`benches/tdc.sp` and `benches/tdc_post.py` (bench "tdc").

### The block

`.subckt tdc REF DIVR DCO CAL Q0 Q1 ... Q31 VDD VSS`

- REF (or, with CAL = 1, the DCO) passes a 2:1 mux (calmux) to L0, then 33 non-inverting line stages
  (tdc_stage, two inverters each); stage k drives tap L<k+1>. Stage 32 is only the load that L32
  would see further down the line.
- 32 sense-amplifier flops (saff): flop k compares tap L<k+1> (on INP) with VM (on INN), the switching
  threshold of the stage's first inverter (one more tdc_stage with its input tied to its middle node,
  20 fF decoupling against the flops' kickback). REF's rising edge reaches every flop as a rising tap,
  so all flops sample under the same conditions and every bin is one stage delay. Q<k> = 1 means
  REF's rising edge has passed stage k when DIVR rose; Q is a thermometer, saturating at all ones
  (DIVR late) and all zeros (DIVR early).
- The clock: DIVR (or, with CAL = 1, REF) through the second calmux, whose 12-fin output inverter
  drives all 32 flops on one net (the smallest balanced tree: no skew between flops in the schematic).
- Port loads: REF, DIVR and DCO each see one 4-fin mux branch (4 + 4 fins of gate); CAL sees two select
  inverters and the enable gates.
- Devices: 2 muxes x 12, 33 stages x 4, VM 4, 32 flops x 15: **640 transistors**, one capacitor.
  That is 40 over the 600 of the brief: the second inverter per stage is what makes every flop see a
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
| calmux output | 12 + 12 fins | the 32 flops' clock (160 fins and 32 wires) with edges of about 20 ps |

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
   12-fin output). This concerns every block that was to use `m=` on a subcircuit (see the report).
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

Other checks (private decks, schematic, tt, 20 Dec):
- CAL = 1 with a 6.5 GHz clock (154 ps) on DCO and REF clocking the flops: Q holds the DCO's pattern,
  runs of 8 and 12 to 13 codes (a period of 20.7 codes of 7.45 ps = 154 ps), stepping by one code
  between REF edges 2 ns apart (13 DCO periods less 1 ps each). With CAL = 1 the DCO's falling edges
  reach the flops as falling taps, which (failure 3) resolve less cleanly near a threshold; the
  calibration sums both half periods, so a bias between them cancels.
- One sense-amplifier flop against a 0.5 ps ramp, up and back (the bench of failure 3): 2.3 ps of
  hysteresis with a falling tap on INP, none beyond the half step with a rising tap on INN; neither the
  A1/A2 precharge devices nor weaker set devices helped the falling case.
