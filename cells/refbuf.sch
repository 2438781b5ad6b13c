v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer: REF_IN (250 MHz, 200 ohm source, 100 ps edges) sharpened by two inverters into REF; REFB = not REF from a separate two-inverter branch off the first stage, so the logic clock does not load REF.} -400 -500 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=REF_IN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=REF}
C {opin.sym} -400 -320 0 0 {name=p3 lab=REFB}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {input inverter: 2 fins, threshold near VDD/2 keeps the duty, small load on the 200 ohm source} -20 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=REF_IN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {input inverter: 2 fins, as N1} 380 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 -200 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=REF_IN}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
T {REF driver: 4 fins, sharp edge into the TDC line input (one gate, a few fF)} 780 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 -200 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=REF}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VDD}
T {REF driver: 4 fins, equal edges with N3} 1180 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 -200 0 0 {name=N4 l=20n nfin=4}
C {lab_pin.sym} 1220 -230 0 0 {name=l13 lab=REF}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=VSS}
T {REFB branch: 1 fin, keeps the load on n1 small} -20 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 60 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=n3}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 90 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l20 lab=VDD}
T {REFB branch: 1 fin, as N5} 380 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 60 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=n3}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
T {REFB driver: 2 fins, logic clock into a bridge and wire} 780 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 60 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=REFB}
C {lab_pin.sym} 780 60 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 820 90 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 60 0 0 {name=l28 lab=VDD}
T {REFB driver: 2 fins, as N7} 1180 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 60 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=REFB}
C {lab_pin.sym} 1180 60 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 1220 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 60 0 0 {name=l32 lab=VSS}
C {cap.sym} 0 420 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 390 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 0 450 0 0 {name=l34 lab=VSS}
C {cap.sym} 150 420 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 150 390 0 0 {name=l35 lab=REF}
C {lab_pin.sym} 150 450 0 0 {name=l36 lab=VSS}
C {cap.sym} 300 420 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 300 390 0 0 {name=l37 lab=n3}
C {lab_pin.sym} 300 450 0 0 {name=l38 lab=VSS}
C {cap.sym} 450 420 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 450 390 0 0 {name=l39 lab=REFB}
C {lab_pin.sym} 450 450 0 0 {name=l40 lab=VSS}
