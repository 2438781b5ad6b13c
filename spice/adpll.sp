* adpll: the top level of the IP's analog part (architecture, sections 1 and 2), hand-written SPICE.
* Every analog block as transistors: reference buffer, TDC, DCO, divider, retime flop, output buffer, and
* one code buffer for each code bit between the logic and the blocks. The logic (rtl/, SystemVerilog) is
* not SPICE: a loop deck joins it to these ports through XSPICE bridges (benches/loop.py).
*
* Ports
*   REF_IN               250 MHz reference, rail to rail (the deck feeds it through 200 ohm, 100 ps edges)
*   CLKOUT               the output buffer's output, to the clock spine's input (20 fF, the deck's load)
*   REFB                 the logic's clock (REF inverted, from the refbuf)
*   DIVR                 the retimed divider output: the sense-amp flops' clock and the logic's edge count
*   Q0..Q31              the TDC's thermometer word, from the sense-amp flops
*   LB0..LB5 LI0..LI6 LP0..LP4 LNS0..LNS3 LCAL
*                        the logic's codes (BAND, I, P, NSEL, CAL), each into its own code buffer
*   VDD VSS              one supply for now; the supply network of architecture section 2 comes with the
*                        margins issue (design review R17)
*
* Inner nets: REF (refbuf to the TDC line), DCOA/DCOB/DCOC (the DCO's three taps: divider and retime clock,
* the TDC's calibration input, the output buffer), DIV (divider to retime), and the buffered code bits.
* The cells' netlists come from build/xschem (signoff supplies them); the levels above from spice/tdc.sp,
* spice/dco.sp and spice/div.sp, which the deck includes before this file.
* Devices: refbuf 8, tdc 640, dco 102, div 120, retime 15, outbuf 8, code buffers 23 x 4: 985 (the code
* buffers' sizes are fins, not devices: benches/carry.py counts 985 from the netlists).
.subckt adpll REF_IN CLKOUT REFB DIVR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27
+ Q28 Q29 Q30 Q31
+ LB0 LB1 LB2 LB3 LB4 LB5 LI0 LI1 LI2 LI3 LI4 LI5 LI6 LP0 LP1 LP2 LP3 LP4 LNS0 LNS1 LNS2 LNS3 LCAL
+ VDD VSS
xrefbuf REF_IN REF REFB VDD VSS refbuf
xtdc REF DIVR DCOB CAL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21
+ Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDD VSS tdc
xdco B0 B1 B2 B3 B4 B5 I0 I1 I2 I3 I4 I5 I6 P0 P1 P2 P3 P4 DCOA DCOB DCOC VDD VSS dco
xdiv DCOA NS0 NS1 NS2 NS3 DIV VDD VSS div
xretime DIV DCOA DIVR VDD VSS retime
xoutbuf DCOC CLKOUT VDD VSS outbuf
* code buffers: one for each bit, between the logic's outputs and the banks, the divider and the TDC,
* each sized to its bit's load so that every bit of a code reaches its load's threshold at the same time
* (design review R20; skew and carry runs: benches/carry.py, make carry). Parameters of cell codebuf:
* fi fins in the input inverter, fo in the output pull-down, fo*pu in the output pull-up (default
* fi=2 fo=12 pu=1, the first landing's one size). Loads, gate fins a unit (spice/dco.sp and the cells):
* band 122 (96 pmos cap switches, 24 nmos footer at 2x length, 2 in the complement inverter), integral 6
* and proportional 3 (pmos cap switches), each bit 2^k units; NSEL 6 (one tspc23 P input); CAL 20 (the
* select inputs of the TDC's two calmux cells).
* BAND: bit k is bit 0's buffer times 2^k, as its load is bit 0's times 2^k: every band bit sees the
* same fan-outs (6 and about 8), so all six switch together at every corner (18 to 19 ps at tt).
xcb_b0 LB0 B0 VDD VSS codebuf fi=2 fo=12
xcb_b1 LB1 B1 VDD VSS codebuf fi=4 fo=24
xcb_b2 LB2 B2 VDD VSS codebuf fi=8 fo=48
xcb_b3 LB3 B3 VDD VSS codebuf fi=16 fo=96
xcb_b4 LB4 B4 VDD VSS codebuf fi=32 fo=192
xcb_b5 LB5 B5 VDD VSS codebuf fi=64 fo=384
* I: matched to the band bits' delay (the hand-over steps BAND and I in one edge). The small loads
* (6 to 24 fins) take a 1-fin input and a 10 to 11-fin output, slowed by the input stage's fan-out; the
* larger ones a 2 to 5-fin input, and a stronger pull-up (pu) where the pmos switches' gates are slower to
* rise than to fall (96 fins and up). Sizes from the skew runs at tt (benches/carry.py).
* bit 0, 6 fins: fan-out 11 in the input stage sets the delay
xcb_i0 LI0 I0 VDD VSS codebuf fi=1 fo=11 pu=1
* bit 1, 12 fins: as bit 0
xcb_i1 LI1 I1 VDD VSS codebuf fi=1 fo=11 pu=1
* bit 2, 24 fins: the load adds its share, one output fin less
xcb_i2 LI2 I2 VDD VSS codebuf fi=1 fo=10 pu=1
* bit 3, 48 fins: a 1-fin input can't reach the band's delay here (its best is about 1 ps slower)
xcb_i3 LI3 I3 VDD VSS codebuf fi=2 fo=20 pu=1
* bit 4, 96 fins: the pull-up 1.2x for the slower rise
xcb_i4 LI4 I4 VDD VSS codebuf fi=2 fo=15 pu=1.2
* bit 5, 192 fins: pull-up 1.5x
xcb_i5 LI5 I5 VDD VSS codebuf fi=3 fo=14 pu=1.5
* bit 6, 384 fins: pull-up 1.5x
xcb_i6 LI6 I6 VDD VSS codebuf fi=5 fo=24 pu=1.5
* P: bit k loads as I bit k-1 (3 fins a unit) and takes its size; bit 0 (3 fins) as bit 1
xcb_p0 LP0 P0 VDD VSS codebuf fi=1 fo=11 pu=1
xcb_p1 LP1 P1 VDD VSS codebuf fi=1 fo=11 pu=1
xcb_p2 LP2 P2 VDD VSS codebuf fi=1 fo=11 pu=1
xcb_p3 LP3 P3 VDD VSS codebuf fi=1 fo=10 pu=1
xcb_p4 LP4 P4 VDD VSS codebuf fi=2 fo=20 pu=1
* NSEL (6 fins each) and CAL (20 fins): static while the loop runs; the default size
xcb_ns0 LNS0 NS0 VDD VSS codebuf
xcb_ns1 LNS1 NS1 VDD VSS codebuf
xcb_ns2 LNS2 NS2 VDD VSS codebuf
xcb_ns3 LNS3 NS3 VDD VSS codebuf
xcb_cal LCAL CAL VDD VSS codebuf
.ends adpll
