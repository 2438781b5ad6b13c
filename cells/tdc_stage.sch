v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC delay-line stage: two inverters, non-inverting; the step is their delay into the next stage and one sense-amp input. MID is a port only so that one stage with IN tied to MID gives the inverter's switching threshold VM} -400 -400 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=MID}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {first inverter pull-up: 2 fins; with the second inverter at 3 fins the stage gives 7.5 ps at tt, 10.4 at ss, 5.6 at ff} -20 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 -200 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
T {first inverter pull-down: 2 fins, as the pull-up: VM, its switching threshold, sits near mid-rail} 180 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 -200 0 0 {name=N3 l=20n nfin=3}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
T {second inverter pull-up: 3 fins; its rising edge is the one every flop samples (REF rising)} 380 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 -200 0 0 {name=N4 l=20n nfin=3}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VSS}
T {second inverter pull-down: 3 fins; the stage holds one rising and one falling edge, so bins do not alternate} 580 -155 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1170 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 0 1230 0 0 {name=l18 lab=VSS}
C {cap.sym} 200 1200 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 200 1170 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 200 1230 0 0 {name=l20 lab=VSS}
