v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retime flop: DIV re-clocked by the DCO tap on its falling edge delayed by two inverters, which centres DIV (moved by the rising edge through one TSPC flop) between the sampling edges at every corner. Negative-edge (n-type) TSPC: QB = not D is mostly high and only a held low would glitch, so QB is quiet between DIV pulses; Q = D through one inverter.} -400 -500 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=CLK}
C {opin.sym} -400 -320 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {clock delay, first inverter: 2 fins, a light load on the DCO tap} -20 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 -200 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {as N12} 380 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 -200 0 0 {name=N13 l=20n nfin=2}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
T {clock delay, second inverter: 3 fins, drives the flop clock (9 fins); the pair moves the sample about 15 ps (tt) after the falling DCO edge, centring DIV between the sampling edges at every corner} 780 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 -200 0 0 {name=N14 l=20n nfin=3}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VDD}
T {as N14} 1180 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 -200 0 0 {name=N15 l=20n nfin=3}
C {lab_pin.sym} 1220 -230 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=VSS}
T {stage 1 pull-up: 2 fins; X = not D while ck is high} -20 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 60 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=X}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=D}
C {lab_pin.sym} 20 90 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l20 lab=VDD}
T {stage 1 clock nmos next to X: 2 fins, cuts the pull-down when ck falls} 380 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 60 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
T {stage 1 pull-down: 2 fins, in series with N2} 780 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 60 0 0 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 780 60 0 0 {name=l26 lab=D}
C {lab_pin.sym} 820 90 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 60 0 0 {name=l28 lab=VSS}
T {stage 2 pre-discharge: 1 fin, half a DCO period to discharge Y} 1180 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 60 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1180 60 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1220 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 60 0 0 {name=l32 lab=VSS}
T {stage 2 evaluate: 3 fins, Y must rise fast after ck falls (sets clock to Q)} -20 365 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 320 0 0 {name=N5 l=20n nfin=3}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=Y}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=X}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=VDD}
T {stage 2 clock pmos: 3 fins, as N5} 380 365 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 320 0 0 {name=N6 l=20n nfin=3}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 380 320 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 420 350 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l40 lab=VDD}
T {stage 3 pull-down: 3 fins, QB falls as Y rises} 780 365 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 320 0 0 {name=N7 l=20n nfin=3}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 780 320 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 820 350 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=VSS}
T {stage 3 clock pmos next to QB: 3 fins, isolates QB while ck is high} 1180 365 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 320 0 0 {name=N8 l=20n nfin=3}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=QB}
C {lab_pin.sym} 1180 320 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1220 350 0 0 {name=l47 lab=s3}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=VDD}
T {stage 3 pull-up: 3 fins, in series with N8} -20 625 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 580 0 0 {name=N9 l=20n nfin=3}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=s3}
C {lab_pin.sym} -20 580 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 20 610 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 580 0 0 {name=l52 lab=VDD}
T {output inverter: 4 fins, drives the TDC DIVR input (a few fF), a bridge and wire} 380 625 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 580 0 0 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 380 580 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 420 610 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 420 580 0 0 {name=l56 lab=VDD}
T {output inverter: 4 fins, equal edges with N10} 780 625 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 580 0 0 {name=N11 l=20n nfin=4}
C {lab_pin.sym} 820 550 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 780 580 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 820 610 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 580 0 0 {name=l60 lab=VSS}
C {cap.sym} 0 940 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 910 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 0 970 0 0 {name=l62 lab=VSS}
C {cap.sym} 150 940 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 150 910 0 0 {name=l63 lab=ck}
C {lab_pin.sym} 150 970 0 0 {name=l64 lab=VSS}
C {cap.sym} 300 940 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 300 910 0 0 {name=l65 lab=X}
C {lab_pin.sym} 300 970 0 0 {name=l66 lab=VSS}
C {cap.sym} 450 940 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 450 910 0 0 {name=l67 lab=s1}
C {lab_pin.sym} 450 970 0 0 {name=l68 lab=VSS}
C {cap.sym} 600 940 0 0 {name=C5 value=\{wire*cscale\}}
C {lab_pin.sym} 600 910 0 0 {name=l69 lab=Y}
C {lab_pin.sym} 600 970 0 0 {name=l70 lab=VSS}
C {cap.sym} 750 940 0 0 {name=C6 value=\{wire*cscale\}}
C {lab_pin.sym} 750 910 0 0 {name=l71 lab=s2}
C {lab_pin.sym} 750 970 0 0 {name=l72 lab=VSS}
C {cap.sym} 900 940 0 0 {name=C7 value=\{wire*cscale\}}
C {lab_pin.sym} 900 910 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 900 970 0 0 {name=l74 lab=VSS}
C {cap.sym} 1050 940 0 0 {name=C8 value=\{wire*cscale\}}
C {lab_pin.sym} 1050 910 0 0 {name=l75 lab=s3}
C {lab_pin.sym} 1050 970 0 0 {name=l76 lab=VSS}
C {cap.sym} 1200 940 0 0 {name=C9 value=\{wire*cscale\}}
C {lab_pin.sym} 1200 910 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 1200 970 0 0 {name=l78 lab=VSS}
