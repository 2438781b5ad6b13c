v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC threshold reference: a resistor divider, VM = 0.714 VDD at every corner, the level every sense-amp flop compares its tap with. Well above an nmos fin's threshold at ss and -40 C, so the flops' VM-side input device decides with overdrive and 12 mV on it moves the decision little; no transistor, so VM carries no offset of its own} -400 -400 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VM}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {res.sym} 0 -200 0 0 {name=R1 value=\{7k*rscale\}}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=VM}
T {top: 7 kohm, with the bottom's 17.5 kohm VM = 17.5 / 24.5 = 0.714 VDD (about 0.5 V at tt, 0.475 V at ss), 0.17 V over an nmos fin's 1 uA point at ss and -40 C; Thevenin 5 kohm, with CVM (100 fF) about 0.5 ns, as the first inverter's diode gm gave} -20 -155 0 0 0.15 0.15 {}
C {res.sym} 200 -200 0 0 {name=R2 value=\{17.5k*rscale\}}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=VM}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=VSS}
T {bottom: 17.5 kohm; both resistors move together with rscale, so the ratio (VM) holds over the spread; 24.5 kohm in all draw about 29 uA (20 uW at tt), the price of a threshold without a device} 180 -155 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1170 0 0 {name=l5 lab=VM}
C {lab_pin.sym} 0 1230 0 0 {name=l6 lab=VSS}
