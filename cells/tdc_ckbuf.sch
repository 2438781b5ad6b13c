v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC clock buffer: two inverters between the clock mux and the 32 sense-amp flops, so that CK rises fast at the flops' tails (their input offsets move the decision less with a short integration start)} -400 -400 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {opin.sym} -400 -260 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=12}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=YB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {first inverter pmos: 12 fins, the clock mux's 12-fin output sees a fan-out of 2; drives the 72-fin second inverter at a fan-out of 3} -20 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 -200 0 0 {name=N2 l=20n nfin=12}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=YB}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
T {first inverter nmos: 12 fins, pulls YB down fast for CK's rising edge (the edge the flops decide on)} 180 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 -200 0 0 {name=N3 l=20n nfin=36}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=YB}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
T {output pmos: 36 fins drive the 32 flops' clock (160 fins of gate and 32 wires) at a fan-out of about 2.5: CK's 20-80 % rise 6.7 ps at ss (4.8 ps at ss, -40 C), against 19.5 ps from the mux's 12-fin output alone; 48 fins gave 4.0 ps at ss, -40 C} 380 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 -200 0 0 {name=N4 l=20n nfin=36}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VSS}
T {output nmos: 36 fins, as the pmos: CK's fall starts the flops' precharge} 580 -155 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1170 0 0 {name=l17 lab=YB}
C {lab_pin.sym} 0 1230 0 0 {name=l18 lab=VSS}
C {cap.sym} 200 1200 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 200 1170 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 200 1230 0 0 {name=l20 lab=VSS}
