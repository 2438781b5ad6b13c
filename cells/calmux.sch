v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 mux: Y = A when S = 0, Y = B when S = 1; two tristate inverters and a strong output inverter} -400 -400 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=S}
C {opin.sym} -400 -180 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=SB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {select inverter: 1 fin, a static level} -20 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 -200 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=SB}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=S}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
T {select inverter: 1 fin} 180 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 -200 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=PA}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
T {A branch data pmos: 4 fins, the stack drives the 2 x 12-fin output inverter at a fan-out of 6} 380 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 -200 0 0 {name=N4 l=20n nfin=4}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=YB}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=S}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=PA}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VDD}
T {A branch enable pmos (S = 0): 4 fins} 580 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 -200 0 0 {name=N5 l=20n nfin=4}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=YB}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=NA}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=VSS}
T {A branch enable nmos (S = 0): 4 fins} 780 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 -200 0 0 {name=N6 l=20n nfin=4}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=NA}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=A}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=VSS}
T {A branch data nmos: 4 fins} 980 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N7 l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=VDD}
T {B branch data pmos: 4 fins, as the A branch, so both paths match} -20 45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 0 0 0 {name=N8 l=20n nfin=4}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=YB}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=SB}
C {lab_pin.sym} 220 30 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 220 0 0 0 {name=l32 lab=VDD}
T {B branch enable pmos (S = 1): 4 fins} 180 45 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 0 0 0 {name=N9 l=20n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=YB}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=S}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VSS}
T {B branch enable nmos (S = 1): 4 fins} 380 45 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=B}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=VSS}
T {B branch data nmos: 4 fins} 580 45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 0 0 0 {name=N11 l=20n nfin=12}
C {lab_pin.sym} 820 -30 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=YB}
C {lab_pin.sym} 820 30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=VDD}
T {output pull-up: 12 fins: in the TDC's clock path it drives the clock buffer (24 fins) at a fan-out of 2, as the line's input mux the first stage (4 fins), with sharp edges} 780 45 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1000 0 0 0 {name=N12 l=20n nfin=12}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=YB}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=VSS}
T {output pull-down: 12 fins} 980 45 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1170 0 0 {name=l49 lab=SB}
C {lab_pin.sym} 0 1230 0 0 {name=l50 lab=VSS}
C {cap.sym} 200 1200 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 200 1170 0 0 {name=l51 lab=PA}
C {lab_pin.sym} 200 1230 0 0 {name=l52 lab=VSS}
C {cap.sym} 400 1200 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 400 1170 0 0 {name=l53 lab=NA}
C {lab_pin.sym} 400 1230 0 0 {name=l54 lab=VSS}
C {cap.sym} 600 1200 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 600 1170 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 600 1230 0 0 {name=l56 lab=VSS}
C {cap.sym} 800 1200 0 0 {name=C5 value=\{wire*cscale\}}
C {lab_pin.sym} 800 1170 0 0 {name=l57 lab=NB}
C {lab_pin.sym} 800 1230 0 0 {name=l58 lab=VSS}
C {cap.sym} 1000 1200 0 0 {name=C6 value=\{wire*cscale\}}
C {lab_pin.sym} 1000 1170 0 0 {name=l59 lab=YB}
C {lab_pin.sym} 1000 1230 0 0 {name=l60 lab=VSS}
C {cap.sym} 1200 1200 0 0 {name=C7 value=\{wire*cscale\}}
C {lab_pin.sym} 1200 1170 0 0 {name=l61 lab=Y}
C {lab_pin.sym} 1200 1230 0 0 {name=l62 lab=VSS}
