v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {size of this bit's buffer: fi fins in the input inverter, fo in the output inverter's pull-down and fo*pu in its pull-up; the defaults are the buffer of a light load (NSEL, CAL); a code bit's instance sets them for its load (spice/adpll.sp), since ngspice m= does not reach OSDI devices} 0 -250 0 0 0.15 0.15 {}
C {code_shown.sym} 0 -200 0 0 {name=s1 only_toplevel=false value=".param fi=2 fo=12 pu=1"}
T {input inverter, fi fins (2 by default): a light load for the logic's output, a fan-out of fo/fi into the output stage} 40 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=\{fi\}}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {as the pull-up, equal edges} 340 -70 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 0 0 0 {name=N2 l=20n nfin=\{fi\}}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {output pull-up, fo*pu fins (12 by default): pu > 1 where the load is slower to rise than to fall (the integral and proportional banks' pmos switches from 96 fins up)} 640 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 0 0 0 {name=N3 l=20n nfin=\{fo*pu\}}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {output pull-down, fo fins (12 by default): with fi, sized so that every bit of a code reaches its load's threshold at the same time (design review R20); equal to the pull-up where the load is as slow to fall as to rise (the band bits)} 940 -70 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 0 0 0 {name=N4 l=20n nfin=\{fo\}}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {wire load, growing with the output stage it reaches} 40 190 0 0 0.15 0.15 {}
C {cap.sym} 0 260 0 0 {name=C1 value=\{wire*fo/12*cscale\}}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=VSS}
T {wire load, growing with the bank it reaches} 340 190 0 0 0.15 0.15 {}
C {cap.sym} 300 260 0 0 {name=C2 value=\{wire*fo/12*cscale\}}
C {lab_pin.sym} 300 230 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 300 290 0 0 {name=l20 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
