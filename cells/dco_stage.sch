v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring pull-up: 1200 fins at twice minimum length for low flicker; with the banks about 8 mW at 6.5 GHz} 40 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 l=40n nfin=1200}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {ring pull-down: as many fins as the pull-up, whose drive per fin matches on this kit, for equal edges} 340 -70 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 0 0 0 {name=N2 l=40n nfin=1200}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VN}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {always-on header, a third of the base leg: sets the drive of band 0 (light starving); 2x length for flicker} 640 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 0 0 0 {name=N3 l=40n nfin=200}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {always-on footer, the header's twin for a centred swing} 940 -70 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 0 0 0 {name=N4 l=40n nfin=200}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {fixed node load: with the devices it sets the top band (about 12 GHz at tt, so that ss still reaches 6.7 GHz)} 40 190 0 0 0.15 0.15 {}
C {cap.sym} 0 260 0 0 {name=C1 value=\{340f*cscale\}}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=VSS}
T {wire load} 340 190 0 0 0.15 0.15 {}
C {cap.sym} 300 260 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 300 230 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 300 290 0 0 {name=l20 lab=VSS}
T {wire load} 640 190 0 0 0.15 0.15 {}
C {cap.sym} 600 260 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 600 230 0 0 {name=l21 lab=VP}
C {lab_pin.sym} 600 290 0 0 {name=l22 lab=VSS}
T {wire load} 940 190 0 0 0.15 0.15 {}
C {cap.sym} 900 260 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 900 230 0 0 {name=l23 lab=VN}
C {lab_pin.sym} 900 290 0 0 {name=l24 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VN}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
