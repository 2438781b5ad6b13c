* dco: the ADPLL's digitally controlled oscillator (architecture, sections 2 and 3).
* A three-stage inverter ring NA -> NB -> NC -> NA (cell dco_stage) on two shared, lightly starved rails
* VP and VN, with three binary-weighted banks that load the three nodes equally:
*   band B[5:0]  (band_unit): each unit adds a header and a footer leg on the rails and takes a 30 fF
*                capacitor off each node, so both the drive and the load move about 2.7 % a band step;
*   integral I[6:0] (int_unit) and proportional P[4:0] (prop_unit): small switched capacitors.
* A higher code is a higher frequency in every bank (a unit's switch conducts, and its capacitor loads
* the node, only while its bit is 0). The weight of a bit is the cell parameter nb (1, 2, 4 ...), which
* scales every device and capacitor in the unit: ngspice's m= on an X line does not reach the OSDI
* devices, so it can't serve here.
* The code inputs come from codebuf outputs placed outside (one per bit, at the top level or the bench).
* Three tap buffers (dco_tap), one on each node so that the nodes stay equally loaded:
*   OUTA -> divider's first cell and the retime flop's clock; OUTB -> the TDC's DCO (calibration) input;
*   OUTC -> the output buffer.
* The cells' netlists are supplied by signoff (build/xschem/*.spice); this file only instantiates.
* Devices: ring 3 x 4, band 6 x 7, integral 7 x 3, proportional 5 x 3, taps 3 x 4 = 102.
.subckt dco B0 B1 B2 B3 B4 B5 I0 I1 I2 I3 I4 I5 I6 P0 P1 P2 P3 P4 OUTA OUTB OUTC VDD VSS
* ---- the ring
XS1 NA NB VP VN VDD VSS dco_stage
XS2 NB NC VP VN VDD VSS dco_stage
XS3 NC NA VP VN VDD VSS dco_stage
* ---- band bank: drive legs on VP/VN and switched capacitors, binary weighted
XB0 B0 NA NB NC VP VN VDD VSS band_unit nb=1
XB1 B1 NA NB NC VP VN VDD VSS band_unit nb=2
XB2 B2 NA NB NC VP VN VDD VSS band_unit nb=4
XB3 B3 NA NB NC VP VN VDD VSS band_unit nb=8
XB4 B4 NA NB NC VP VN VDD VSS band_unit nb=16
XB5 B5 NA NB NC VP VN VDD VSS band_unit nb=32
* ---- integral bank, binary weighted
XI0 I0 NA NB NC VDD VSS int_unit nb=1
XI1 I1 NA NB NC VDD VSS int_unit nb=2
XI2 I2 NA NB NC VDD VSS int_unit nb=4
XI3 I3 NA NB NC VDD VSS int_unit nb=8
XI4 I4 NA NB NC VDD VSS int_unit nb=16
XI5 I5 NA NB NC VDD VSS int_unit nb=32
XI6 I6 NA NB NC VDD VSS int_unit nb=64
* ---- proportional bank, binary weighted (codes 0..30, 15 at mid)
XP0 P0 NA NB NC VDD VSS prop_unit nb=1
XP1 P1 NA NB NC VDD VSS prop_unit nb=2
XP2 P2 NA NB NC VDD VSS prop_unit nb=4
XP3 P3 NA NB NC VDD VSS prop_unit nb=8
XP4 P4 NA NB NC VDD VSS prop_unit nb=16
* ---- taps, one on each node
XTA NA OUTA VDD VSS dco_tap
XTB NB OUTB VDD VSS dco_tap
XTC NC OUTC VDD VSS dco_tap
.ends dco
