v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC threshold reference: one inverter with its input tied to its output; VM is its switching threshold, the level every sense-amp flop compares its tap with. A strong pull-up sets VM near 0.41 V at tt, so the flops' VM-side input device decides with overdrive and 12 mV on it moves the decision little} -400 -400 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VM}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=6}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VM}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VM}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {pull-up: 6 fins against the 1-fin pull-down lift VM to 0.41 V (tt), 60 mV above the line inverter's own threshold; the flops' decision spread at draw 0 fell from 1.7 to 0.56 ps rms (4 fins 0.80 ps at 0.395 V, 10 fins 0.61 ps at 0.431 V: no better higher up, where the VM-side current grows against the tap side's)} -20 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 -200 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VM}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=VM}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
T {pull-down: 1 fin, the smallest device; with the pull-up it holds VM against the 32 flops' kickback together with CVM (7 fins of diode-connected gm)} 180 -155 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1170 0 0 {name=l9 lab=VM}
C {lab_pin.sym} 0 1230 0 0 {name=l10 lab=VSS}
