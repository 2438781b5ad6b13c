v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter, 4 fins: a small share of the ring node's load} 40 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {as the pull-up, equal edges} 340 -70 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 0 0 0 {name=N2 l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {output inverter, 12 fins: sharp edges into the divider, TDC or output buffer} 640 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 0 0 0 {name=N3 l=20n nfin=12}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {as the pull-up, equal edges} 940 -70 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 0 0 0 {name=N4 l=20n nfin=12}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {wire load} 40 190 0 0 0.15 0.15 {}
C {cap.sym} 0 260 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=VSS}
T {wire load} 340 190 0 0 0.15 0.15 {}
C {cap.sym} 300 260 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 300 230 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 300 290 0 0 {name=l20 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
