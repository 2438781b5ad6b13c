v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense-amplifier flop: StrongARM latch (ON falls when INP > INN at the rising CLK) and a set/reset hold latch, Q static until the next rising CLK} -400 -400 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -180 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=3}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=X}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {tail: 3 fins, fast regeneration start on the clock edge} -20 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 -200 0 0 {name=N2 l=20n nfin=4}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=A1}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=X}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
T {input pair: 4 fins, gm over the latch pair offsets; its gate is the tap load that sets the step with the next stage} 180 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 -200 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=A2}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=X}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VSS}
T {input pair: matches N2} 380 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 -200 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=ON}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=OP}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=A1}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VSS}
T {latch nmos: 2 fins, regeneration gm} 580 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 -200 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=OP}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=ON}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=A2}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=VSS}
T {latch nmos: matches N4} 780 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 -200 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=ON}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=OP}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=VDD}
T {latch pmos: 1 fin, holds the high side while CLK is high} 980 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=OP}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=ON}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=VDD}
T {latch pmos: matches N6} -20 45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 0 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=ON}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l32 lab=VDD}
T {precharge: 1 fin resets ON in the low clock phase} 180 45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=OP}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VDD}
T {precharge: matches N8} 380 45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 0 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=ON}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=VDD}
T {set: 2 fins overpower the 1-fin long latch nmos N13 when ON falls} 580 45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 0 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=OP}
C {lab_pin.sym} 820 30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=VDD}
T {reset: matches N10 on the other side} 780 45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 0 0 0 {name=N12 l=40n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=VDD}
T {hold latch pmos: 1 fin, long, weak keeper} 980 45 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N13 l=40n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l49 lab=Q}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=VSS}
T {hold latch nmos: 1 fin, long, so the set device wins the fight} -20 245 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 200 0 0 {name=N14 l=40n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l53 lab=QB}
C {lab_pin.sym} 180 200 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 220 230 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l56 lab=VDD}
T {hold latch pmos: matches N12} 180 245 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 200 0 0 {name=N15 l=40n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 380 200 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 420 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l60 lab=VSS}
T {hold latch nmos: matches N13} 380 245 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1170 0 0 {name=l61 lab=X}
C {lab_pin.sym} 0 1230 0 0 {name=l62 lab=VSS}
C {cap.sym} 200 1200 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 200 1170 0 0 {name=l63 lab=A1}
C {lab_pin.sym} 200 1230 0 0 {name=l64 lab=VSS}
C {cap.sym} 400 1200 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 400 1170 0 0 {name=l65 lab=A2}
C {lab_pin.sym} 400 1230 0 0 {name=l66 lab=VSS}
C {cap.sym} 600 1200 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 600 1170 0 0 {name=l67 lab=ON}
C {lab_pin.sym} 600 1230 0 0 {name=l68 lab=VSS}
C {cap.sym} 800 1200 0 0 {name=C5 value=\{wire*cscale\}}
C {lab_pin.sym} 800 1170 0 0 {name=l69 lab=OP}
C {lab_pin.sym} 800 1230 0 0 {name=l70 lab=VSS}
C {cap.sym} 1000 1200 0 0 {name=C6 value=\{wire*cscale\}}
C {lab_pin.sym} 1000 1170 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 1000 1230 0 0 {name=l72 lab=VSS}
C {cap.sym} 1200 1200 0 0 {name=C7 value=\{wire*cscale\}}
C {lab_pin.sym} 1200 1170 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 1200 1230 0 0 {name=l74 lab=VSS}
