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
- `codebuf IN OUT VDD VSS` (4 devices): 2-fin inverter, then a 12-fin inverter; one per code bit, outside
  the dco (18 in the loop). With a 4-fin output the top band bit's gates (about 0.2 pF) took 0.8 ns to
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
   codes start at 5 ns and f_min is read from 4 ns on (private check at ss: 1.054 GHz).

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
- The carry into band 32 settles in about 0.5 ns at ss; the bench's 0.45 ns settling reads band 32 low
  by about 1 % there.
- Phase noise and the flicker corner are not simulated here (the jitter budget's part).
