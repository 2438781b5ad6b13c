v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary weight of this bit: every device and capacitor scales with nb} 0 -40 0 0 0.15 0.15 {}
C {code_shown.sym} 0 0 0 0 {name=s1 only_toplevel=false value=".param nb=1"}
T {switch to VDD, on at EN = 0 (slower); 1 fin(s) a unit: small drain capacitance keeps the off state small} 340 -70 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 0 0 0 {name=N1 l=20n nfin=\{1*nb\}}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=XA}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {proportional bank: about 1 MHz a unit at 6.5 GHz at tt, under 1.5 MHz at ss, where 6.5 GHz sits in the top bands; the step is C^2/(C+Cx), Cx = switch drain + wire} 640 -70 0 0 0.15 0.15 {}
C {cap.sym} 600 0 0 0 {name=C1 value=\{0.237f*nb*cscale\}}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=NA}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=XA}
T {wire load, one a unit} 940 -70 0 0 0.15 0.15 {}
C {cap.sym} 900 0 0 0 {name=C4 value=\{nb*wire*cscale\}}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=XA}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=VSS}
T {switch to VDD, on at EN = 0 (slower); 1 fin(s) a unit: small drain capacitance keeps the off state small} 40 190 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 260 0 0 {name=N2 l=20n nfin=\{1*nb\}}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=XB}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 290 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=VDD}
T {proportional bank: about 1 MHz a unit at 6.5 GHz at tt, under 1.5 MHz at ss, where 6.5 GHz sits in the top bands; the step is C^2/(C+Cx), Cx = switch drain + wire} 340 190 0 0 0.15 0.15 {}
C {cap.sym} 300 260 0 0 {name=C2 value=\{0.237f*nb*cscale\}}
C {lab_pin.sym} 300 230 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 300 290 0 0 {name=l14 lab=XB}
T {wire load, one a unit} 640 190 0 0 0.15 0.15 {}
C {cap.sym} 600 260 0 0 {name=C5 value=\{nb*wire*cscale\}}
C {lab_pin.sym} 600 230 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 600 290 0 0 {name=l16 lab=VSS}
T {switch to VDD, on at EN = 0 (slower); 1 fin(s) a unit: small drain capacitance keeps the off state small} 940 190 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 260 0 0 {name=N3 l=20n nfin=\{1*nb\}}
C {lab_pin.sym} 920 230 0 0 {name=l17 lab=XC}
C {lab_pin.sym} 880 260 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 920 290 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 920 260 0 0 {name=l20 lab=VDD}
T {proportional bank: about 1 MHz a unit at 6.5 GHz at tt, under 1.5 MHz at ss, where 6.5 GHz sits in the top bands; the step is C^2/(C+Cx), Cx = switch drain + wire} 40 450 0 0 0.15 0.15 {}
C {cap.sym} 0 520 0 0 {name=C3 value=\{0.237f*nb*cscale\}}
C {lab_pin.sym} 0 490 0 0 {name=l21 lab=NC}
C {lab_pin.sym} 0 550 0 0 {name=l22 lab=XC}
T {wire load, one a unit} 340 450 0 0 0.15 0.15 {}
C {cap.sym} 300 520 0 0 {name=C6 value=\{nb*wire*cscale\}}
C {lab_pin.sym} 300 490 0 0 {name=l23 lab=XC}
C {lab_pin.sym} 300 550 0 0 {name=l24 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=EN}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=NA}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=NB}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=NC}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
