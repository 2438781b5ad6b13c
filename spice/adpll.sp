* adpll: the top level of the IP's analog part (architecture, sections 1 and 2), hand-written SPICE.
* Every analog block as transistors: reference buffer, TDC, DCO, divider, retime flop, output clock gate,
* output buffer, and one code buffer for each code bit between the logic and the blocks. The logic (rtl/, SystemVerilog) is
* not SPICE: a loop deck joins it to these ports through XSPICE bridges (benches/loop.py).
*
* Ports
*   REF_IN               250 MHz reference, rail to rail (the deck feeds it through 200 ohm, 100 ps edges)
*   CLKOUT               the output buffer's output, to the clock spine's input (20 fF, the deck's load);
*                        held low while LOE is low (the clock gate, design review R27)
*   REFB                 the logic's clock (REF inverted, from the refbuf)
*   DIVR                 the retimed divider output: the sense-amp flops' clock and the logic's edge count
*   Q0..Q31              the TDC's thermometer word, from the sense-amp flops
*   LB0..LB5 LI0..LI6 LP0..LP4 LNS0..LNS3 LCAL
*                        the logic's codes (BAND, I, P, NSEL, CAL), each into its own code buffer
*   LOE                  the logic's output enable (out_en: LOCK or CTRL.OUT_ON), into its own code buffer
*                        and the clock gate (design review R27)
*   VDDA_PAD             the DCO domain's supply bumps (the board's supply at the package)
*   VDDD_PAD             the digital domain's supply bumps
*   VSS                  ground, the deck's reference. Each domain returns its current through its own
*                        ground bumps beside its supply bumps, and each domain's package R and L below are
*                        loop values (supply bump and its return together), so no ground impedance is
*                        common to the two domains. That is a requirement on the floorplan, not a
*                        convenience: with one shared ground path of the same size (0.1 nH, 50 mohm) the
*                        die's ground bounces about 40 mV peak to peak with the ring's current and the DCO
*                        sees about 1 mV at f_ref, a reference spur of about -31 to -35 dBc against the
*                        row's -32 (open loop at tt, schematic). The substrate's resistance between the two
*                        grounds is not modelled.
*
* Supply network (architecture section 2, design review R17): two domains, each PAD -> package (R, L) ->
* bump -> on-die grid (R) -> the blocks' rail, with on-die decoupling (C and its ESR) at the rail:
*   VDDA (pdn_dco):  the DCO, the clock gate and the output buffer. The DCO's pushing (15 to 16 MHz a mV at 6.5 GHz,
*                    bench dco) turns any 250 MHz ripple into a reference spur (1 mV: about -30 dBc), so
*                    its rail carries nothing that switches at the reference rate: its current comes at
*                    the DCO's own frequency only. The clock
*                    gate and output buffer are clocked by the DCO alone (their current is at f_DCO too:
*                    the gate's flops and latch switch on every DCO edge; its enable moves only when the
*                    logic's out_en does, at lock or a register write), and on this quiet rail CLKOUT's
*                    edges see no 250 MHz ripple of their own. Held in its preset at tt
*                    (schematic, open loop), VDDD carries 0.37 mV at f_ref and VDDA about 2 uV: a reference
*                    spur of -65 to -68 dBc; with the DCO and output buffer on VDDD instead, -38 dBc.
*   VDDD (pdn_dig):  the reference buffer, the TDC (line and sense-amp flops, clocked at 250 MHz), the
*                    divider (its later cells and DIV switch at the reference rate), the retime flop (DIVR),
*                    the 24 code buffers (they switch at REFB's edge when the logic's codes change) and the
*                    logic's REFB-edge load (logic_load): every current at the reference rate is here.
* Decoupling: each domain's series R L C (package, grid, decap and its ESR) is critically damped
* (R = 2 sqrt(L/C)): no resonance peak for any harmonic of f_ref to find, and the rail settles within
* 1 mV about 1.3 ns after the board supply's 100 ps ramp (the loop's sweep reads the DCO from 1.4 ns on).
*
* Inner nets: REF (refbuf to the TDC line), DCOA/DCOB/DCOC (the DCO's three taps: divider and retime clock,
* the TDC's calibration input, the clock gate), DCOG (the gated clock into the output buffer), DIV (divider
* to retime), OE (the buffered enable) and the buffered code bits.
* The cells' netlists come from build/xschem (signoff supplies them); the levels above from spice/tdc.sp,
* spice/dco.sp and spice/div.sp, which the deck includes before this file.
* Devices (the whole deck): refbuf 8, tdc 640, dco 102, div 120, retime 15, clkgate 30, outbuf 8, code
* buffers 24 x 4, the logic's REFB-edge load 4: 1023 (987 before the clock gate and its enable's buffer:
* CI's run of commit d778211). The loop's settling deck keeps refbuf, tdc, the 19 code buffers of BAND, I,
* P and CAL and the logic's load: 728. The code buffers' sizes are fins, not devices; benches/loop.py
* counts both from the netlists (devices, devices_settle).
.subckt adpll REF_IN CLKOUT REFB DIVR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27
+ Q28 Q29 Q30 Q31
+ LB0 LB1 LB2 LB3 LB4 LB5 LI0 LI1 LI2 LI3 LI4 LI5 LI6 LP0 LP1 LP2 LP3 LP4 LNS0 LNS1 LNS2 LNS3 LCAL LOE
+ VDDA_PAD VDDD_PAD VSS
* ---- supply network: the two domains and the logic's load on the digital one
xpdn_a VDDA_PAD VDDA VSS pdn_dco
xpdn_d VDDD_PAD VDDD VSS pdn_dig
xlogic REFB VDDD VSS logic_load
* ---- the blocks, each on its domain
xrefbuf REF_IN REF REFB VDDD VSS refbuf
xtdc REF DIVR DCOB CAL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21
+ Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDDD VSS tdc
xdco B0 B1 B2 B3 B4 B5 I0 I1 I2 I3 I4 I5 I6 P0 P1 P2 P3 P4 DCOA DCOB DCOC VDDA VSS dco
xdiv DCOA NS0 NS1 NS2 NS3 DIV VDDD VSS div
xretime DIV DCOA DIVR VDDD VSS retime
* the output clock gate (design review R27) on the DCO's rail: its flops' and latch's current is at the
* DCO's frequency; DCOG opens and closes only while DCOC is low
xclkgate DCOC OE DCOG VDDA VSS clkgate
xoutbuf DCOG CLKOUT VDDA VSS outbuf
* code buffers: one for each bit, between the logic's outputs and the banks, the divider and the TDC,
* each sized to its bit's load so that every bit of a code reaches its load's threshold at the same time
* (design review R20; skew and carry runs: benches/carry.py, make carry). They sit on the digital domain:
* they switch when the logic's codes change at REFB's edge, a current at the reference rate that the DCO's
* rail must not carry; their high level is VDDD, within a few mV of VDDA, which keeps the DCO's pmos
* switches off (gate to source at most a few mV). Parameters of cell codebuf:
* fi fins in the input inverter, fo in the output pull-down, fo*pu in the output pull-up (default
* fi=2 fo=12 pu=1, the first landing's one size). Loads, gate fins a unit (spice/dco.sp and the cells):
* band 122 (96 pmos cap switches, 24 nmos footer at 2x length, 2 in the complement inverter), integral 6
* and proportional 3 (pmos cap switches), each bit 2^k units; NSEL 6 (one tspc23 P input); CAL 20 (the
* select inputs of the TDC's two calmux cells).
* BAND: bit k is bit 0's buffer times 2^k, as its load is bit 0's times 2^k: every band bit sees the
* same fan-outs (6 and about 8), so all six switch together at every corner (18 to 19 ps at tt).
xcb_b0 LB0 B0 VDDD VSS codebuf fi=2 fo=12
xcb_b1 LB1 B1 VDDD VSS codebuf fi=4 fo=24
xcb_b2 LB2 B2 VDDD VSS codebuf fi=8 fo=48
xcb_b3 LB3 B3 VDDD VSS codebuf fi=16 fo=96
xcb_b4 LB4 B4 VDDD VSS codebuf fi=32 fo=192
xcb_b5 LB5 B5 VDDD VSS codebuf fi=64 fo=384
* I: matched to the band bits' delay (the hand-over steps BAND and I in one edge). The small loads
* (6 to 24 fins) take a 1-fin input and a 10 to 11-fin output, slowed by the input stage's fan-out; the
* larger ones a 2 to 5-fin input, and a stronger pull-up (pu) where the pmos switches' gates are slower to
* rise than to fall (96 fins and up). Sizes from the skew runs at tt (benches/carry.py).
* bit 0, 6 fins: fan-out 11 in the input stage sets the delay
xcb_i0 LI0 I0 VDDD VSS codebuf fi=1 fo=11 pu=1
* bit 1, 12 fins: as bit 0
xcb_i1 LI1 I1 VDDD VSS codebuf fi=1 fo=11 pu=1
* bit 2, 24 fins: the load adds its share, one output fin less
xcb_i2 LI2 I2 VDDD VSS codebuf fi=1 fo=10 pu=1
* bit 3, 48 fins: a 1-fin input can't reach the band's delay here (its best is about 1 ps slower)
xcb_i3 LI3 I3 VDDD VSS codebuf fi=2 fo=20 pu=1
* bit 4, 96 fins: the pull-up 1.2x for the slower rise
xcb_i4 LI4 I4 VDDD VSS codebuf fi=2 fo=15 pu=1.2
* bit 5, 192 fins: pull-up 1.5x
xcb_i5 LI5 I5 VDDD VSS codebuf fi=3 fo=14 pu=1.5
* bit 6, 384 fins: pull-up 1.5x
xcb_i6 LI6 I6 VDDD VSS codebuf fi=5 fo=24 pu=1.5
* P: bit k loads as I bit k-1 (3 fins a unit) and takes its size; bit 0 (3 fins) as bit 1
xcb_p0 LP0 P0 VDDD VSS codebuf fi=1 fo=11 pu=1
xcb_p1 LP1 P1 VDDD VSS codebuf fi=1 fo=11 pu=1
xcb_p2 LP2 P2 VDDD VSS codebuf fi=1 fo=11 pu=1
xcb_p3 LP3 P3 VDDD VSS codebuf fi=1 fo=10 pu=1
xcb_p4 LP4 P4 VDDD VSS codebuf fi=2 fo=20 pu=1
* NSEL (6 fins each) and CAL (20 fins): static while the loop runs; the default size
xcb_ns0 LNS0 NS0 VDDD VSS codebuf
xcb_ns1 LNS1 NS1 VDDD VSS codebuf
xcb_ns2 LNS2 NS2 VDDD VSS codebuf
xcb_ns3 LNS3 NS3 VDDD VSS codebuf
xcb_cal LCAL CAL VDDD VSS codebuf
* the output enable (2 fins: the gate's first pass gate, 1 + 1 fins): static but at lock and register
* writes, asynchronous to the DCO (the gate's two flops take it over); the default size, on the digital
* domain with the other code buffers (it switches at REFB's edge)
xcb_oe LOE OE VDDD VSS codebuf
.ends adpll

* ---- The supply network's parts (architecture section 2, design review R17). Every resistor is
* value*{rscale}, every capacitor value*{cscale} (the corners' passive spread); the package inductance
* does not move with the corners. ASAP7 is a flip-chip process: the pads are bumps.

* The DCO domain (DCO and output buffer: about 12 mA at 6.5 GHz, tt).
.subckt pdn_dco PAD VDD VSS
* package: two supply-and-ground bump pairs (about 40 pH and 20 mohm a pair, loop) and the package's
* plane to its own decoupling capacitors, beyond which the board's supply is DC: 0.1 nH, 50 mohm
rpkg PAD pk {0.05*rscale}
lpkg pk bump 0.1n
* on-die grid from the bumps to the ring, thin lower metal over about 100 um: 0.3 ohm (3.6 mV of IR drop
* at 12 mA, within 1 % of the supply)
rgrid bump VDD {0.3*rscale}
* decoupling: 300 pF of MOS decap cells beside the ring (about 15 fF/um2: 0.02 mm2, the DCO's own
* area again); ESR 0.8 ohm, long-channel (area-efficient) cells, the channels' resistance in parallel:
* with the package's 50 mohm and the grid's 0.3 ohm it makes 1.15 ohm = 2 sqrt(0.1 nH / 300 pF), a
* critically damped series R L C (its corner 0.92 GHz): the rail settles within 1 mV 1.3 ns after the
* ramp and no harmonic of f_ref meets a peak. The ring's 6.5 GHz current sees the ESR (a ripple at the
* DCO's own frequency, the same every period: no spur).
resr VDD dc {0.8*rscale}
cdec dc VSS {300p*cscale}
.ends pdn_dco

* The digital domain (refbuf, TDC, divider, retime, code buffers and the logic): under 1 mA at tt, most of
* it the logic's stated 0.7 mA. CI's run of commit d778211 at tt: the blocks' bench powers (tdc 24 uW at
* 250 MHz before its VM divider, which adds about 20 uW; div 15, retime 5, refbuf 0.6 uW) and the logic's 0.49 mW make 0.76 mA; in the whole deck's held
* window the two rails' mean drops over package and grid (read from the run's waveform, not printed by the
* bench) give 0.8 to 1.0 mA here and 12.4 to 12.5 mA on VDDA, against 13.0 mA from both pads: good to
* about 0.3 mA.
.subckt pdn_dig PAD VDD VSS
* package: as the DCO's, its own bumps: 0.1 nH, 50 mohm
rpkg PAD pk {0.05*rscale}
lpkg pk bump 0.1n
* on-die grid from the bumps to the blocks: 0.3 ohm (0.3 mV of IR drop at 1 mA)
rgrid bump VDD {0.3*rscale}
* decoupling: 500 pF of MOS decap cells in the logic's fill (about 0.035 mm2 at 15 fF/um2): the logic's
* 2.8 pC a REFB edge (logic_load) dips it by about 6 mV, the TDC's and divider's edges by less.
* ESR 0.55 ohm (long-channel cells): with the package and grid, 0.9 ohm = 2 sqrt(0.1 nH / 500 pF),
* critically damped (corner 0.71 GHz), as the DCO's.
resr VDD dc {0.55*rscale}
cdec dc VSS {500p*cscale}
.ends pdn_dig

* The logic's REFB-edge current, a stated load until the flow's power (a later issue): the logic
* (rtl/, make logic-synth: 25,924 generic cells, 1,122 of them flops) switches about 4 pF a REFB cycle:
*   clock: 1,122 flop clock pins and their tree, about 1.0 fF a flop with its wire, every cycle: 1.3 pF;
*   data: 24,802 gates, about 1 fF each (output wire and fan-out pins), activity 0.1 with the arithmetic's
*   glitches: 2.5 pF; the flops' outputs, 0.1 pF.
* 4 pF charged from VDDD at each REFB rising edge (the edge the logic runs on): 2.8 pC an edge, 0.7 mA,
* 0.49 mW at 250 MHz and 0.7 V. Drawn through transistors, spread over about 1 ns after the edge as the
* clock tree and the logic's activity after it.
.subckt logic_load REFB VDD VSS
* the logic's clock root: a 2-fin inverter (as the TDC's model-fit deck loads REFB)
N1 rt REFB VDD VDD pmos_lvt l=20n nfin=2
N2 rt REFB VSS VSS nmos_lvt l=20n nfin=2
Crt rt VSS {wire*cscale}
* the switched capacitance behind it: 64 fins charge 4 pF in about 1 ns (about 2.5 mA), the logic's
* activity after the clock edge; its output rises with REFB
N3 sw rt VDD VDD pmos_lvt l=20n nfin=64
N4 sw rt VSS VSS nmos_lvt l=20n nfin=64
Clg sw VSS {4p*cscale}
.ends logic_load
