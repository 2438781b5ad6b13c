v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer: four tapered inverters from the DCO tap OUTC into the clock spine input (20 fF); non-inverting. Duty (design review R22): the tap OUTC runs at 47.1 to 48.3 % at every corner (its ring node swings about a mid level 20 to 25 mV under VDD/2: the starved rails sit further from VDD than from VSS), so the last two stages are skewed to make CLKOUT rise earlier and fall later, by about 4 ps at tt (more at ss, less at ff, as the tap's error): CLKOUT 49.2 to 51.1 % at the 4.0 and 6.5 GHz operating codes at tt, ss and ff (schematic, bench div; 46.7 to 48.4 % before). A fixed skew in ps, it corrects less at 4.0 GHz than at 6.5 (the tap's error is a fixed share of the period). 94 fins in all, as before: same power, same taper.} -400 -500 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
T {first stage: 2 fins, light load on the DCO tap OUTC; kept equal so that OUTC's load (the ring's three taps equal) does not change} -20 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=o1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {first stage: 2 fins, as N1 (equal: the input capacitance on the tap stays 2 + 2 fins)} 380 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 -200 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
T {second stage: 5 fins, taper of about 2.5; not skewed (a small stage, where a skew costs taper)} 780 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 -200 0 0 {name=N3 l=20n nfin=5}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=o2}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=o1}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VDD}
T {second stage: 5 fins, as N3} 1180 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 -200 0 0 {name=N4 l=20n nfin=5}
C {lab_pin.sym} 1220 -230 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=VSS}
T {third stage: pmos 10 fins (12 less 2): o3 rises later, so CLKOUT falls later} -20 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 60 0 0 {name=N5 l=20n nfin=10}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=o3}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=o2}
C {lab_pin.sym} 20 90 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l20 lab=VDD}
T {third stage: nmos 14 fins (12 plus 2): o3 falls sooner, so CLKOUT rises sooner; 24 fins in all, the taper kept} 380 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 60 0 0 {name=N6 l=20n nfin=14}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=o3}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
T {output stage: pmos 32 fins (28 plus 4): CLKOUT rises faster into the spine's 20 fF; with N6 and N8 about 4 ps of high phase at tt, +2.6 % at 6.5 GHz} 780 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 60 0 0 {name=N7 l=20n nfin=32}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 780 60 0 0 {name=l26 lab=o3}
C {lab_pin.sym} 820 90 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 60 0 0 {name=l28 lab=VDD}
T {output stage: nmos 24 fins (28 less 4): CLKOUT falls slower; edges still near 10 ps; 56 fins in all as before} 1180 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 60 0 0 {name=N8 l=20n nfin=24}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1180 60 0 0 {name=l30 lab=o3}
C {lab_pin.sym} 1220 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 60 0 0 {name=l32 lab=VSS}
C {cap.sym} 0 420 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 390 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 0 450 0 0 {name=l34 lab=VSS}
C {cap.sym} 150 420 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 150 390 0 0 {name=l35 lab=o2}
C {lab_pin.sym} 150 450 0 0 {name=l36 lab=VSS}
C {cap.sym} 300 420 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 300 390 0 0 {name=l37 lab=o3}
C {lab_pin.sym} 300 450 0 0 {name=l38 lab=VSS}
C {cap.sym} 450 420 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 450 390 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 450 450 0 0 {name=l40 lab=VSS}
