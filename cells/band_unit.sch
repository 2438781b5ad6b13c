v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary weight of this bit: every device and capacitor scales with nb (ngspice m= does not reach OSDI devices)} 0 -40 0 0 0.15 0.15 {}
C {code_shown.sym} 0 0 0 0 {name=s1 only_toplevel=false value=".param nb=1"}
T {complement of the bit for the header's gate: static, one fin a unit} 340 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 0 0 0 {name=N1 l=20n nfin=\{nb\}}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {complement pull-down, one fin a unit} 640 -70 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 l=20n nfin=\{nb\}}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {header leg, 24 fins a unit: EN = 1 adds drive to the ring's rail (faster); 2x length for flicker} 940 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 0 0 0 {name=N3 l=40n nfin=\{24*nb\}}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=VP}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VDD}
T {footer leg, the header's twin} 40 190 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 260 0 0 {name=N4 l=40n nfin=\{24*nb\}}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=VN}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l16 lab=VSS}
T {switch of node A's capacitor to VDD: on at EN = 0 (slower); 32 fins a unit keep its RC near 1/50 of the fastest period} 340 190 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 260 0 0 {name=N5 l=20n nfin=\{32*nb\}}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=XA}
C {lab_pin.sym} 280 260 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 320 290 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 260 0 0 {name=l20 lab=VDD}
T {band capacitor of node A, 30f a unit: about 2.7 % a band step with the drive leg} 640 190 0 0 0.15 0.15 {}
C {cap.sym} 600 260 0 0 {name=C1 value=\{30f*nb*cscale\}}
C {lab_pin.sym} 600 230 0 0 {name=l21 lab=NA}
C {lab_pin.sym} 600 290 0 0 {name=l22 lab=XA}
T {switch of node B's capacitor to VDD: on at EN = 0 (slower); 32 fins a unit keep its RC near 1/50 of the fastest period} 940 190 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 260 0 0 {name=N6 l=20n nfin=\{32*nb\}}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=XB}
C {lab_pin.sym} 880 260 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 920 290 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 920 260 0 0 {name=l26 lab=VDD}
T {band capacitor of node B, 30f a unit: about 2.7 % a band step with the drive leg} 40 450 0 0 0.15 0.15 {}
C {cap.sym} 0 520 0 0 {name=C2 value=\{30f*nb*cscale\}}
C {lab_pin.sym} 0 490 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 0 550 0 0 {name=l28 lab=XB}
T {switch of node C's capacitor to VDD: on at EN = 0 (slower); 32 fins a unit keep its RC near 1/50 of the fastest period} 340 450 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 520 0 0 {name=N7 l=20n nfin=\{32*nb\}}
C {lab_pin.sym} 320 490 0 0 {name=l29 lab=XC}
C {lab_pin.sym} 280 520 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 320 550 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 320 520 0 0 {name=l32 lab=VDD}
T {band capacitor of node C, 30f a unit: about 2.7 % a band step with the drive leg} 640 450 0 0 0.15 0.15 {}
C {cap.sym} 600 520 0 0 {name=C3 value=\{30f*nb*cscale\}}
C {lab_pin.sym} 600 490 0 0 {name=l33 lab=NC}
C {lab_pin.sym} 600 550 0 0 {name=l34 lab=XC}
T {wire load, one a unit} 940 450 0 0 0.15 0.15 {}
C {cap.sym} 900 520 0 0 {name=C4 value=\{nb*wire*cscale\}}
C {lab_pin.sym} 900 490 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 900 550 0 0 {name=l36 lab=VSS}
T {wire load, one a unit} 40 710 0 0 0.15 0.15 {}
C {cap.sym} 0 780 0 0 {name=C5 value=\{nb*wire*cscale\}}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=XA}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=VSS}
T {wire load, one a unit} 340 710 0 0 0.15 0.15 {}
C {cap.sym} 300 780 0 0 {name=C6 value=\{nb*wire*cscale\}}
C {lab_pin.sym} 300 750 0 0 {name=l39 lab=XB}
C {lab_pin.sym} 300 810 0 0 {name=l40 lab=VSS}
T {wire load, one a unit} 640 710 0 0 0.15 0.15 {}
C {cap.sym} 600 780 0 0 {name=C7 value=\{nb*wire*cscale\}}
C {lab_pin.sym} 600 750 0 0 {name=l41 lab=XC}
C {lab_pin.sym} 600 810 0 0 {name=l42 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=EN}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=NA}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=NB}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=NC}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VP}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VN}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p8 lab=VSS}
