v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock gate (design review R27): DCOG = DCO and EN, opened and closed only while DCO is low. EN comes from the logic on REFB, asynchronous to the DCO: it passes two rising-edge flops on the DCO (pass-gate master and slave, dynamic: the DCO always runs; the first may go metastable and has a whole DCO cycle to settle), then a latch transparent only while DCO is low, then a NOR with the inverted DCO. Clock phases from DCO: c1 (inverted, early), c2 (true, late), c3 (inverted, later); masters and the latch use c1 (nmos) and c2 (pmos), so they are shut at DCO's rising edge before the slaves (c2 nmos, c3 pmos) open; the latch opens as c1 rises, which has already forced DCOG low, so its output moves only while the gate is shut. DCOG low while disabled.} -400 -560 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=DCO}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=DCOG}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {clock input inverter pull-up: 2 fins, the same 2 + 2 fins on the DCO tap OUTC as the output buffer's first stage before the gate (the ring's three taps stay equally loaded)} -20 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=c1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=DCO}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {as N1: equal edges; c1 = DCO inverted, the gate's clock (NOR input) and the latches' early phase} 380 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 -200 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=c1}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=DCO}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
T {second clock inverter: 2 fins; c2 = DCO delayed, the flops' and latches' late phase} 780 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 -200 0 0 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VDD}
T {as N3} 1180 -155 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 -200 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 1220 -230 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=VSS}
T {third clock inverter: 2 fins; c3 = DCO inverted and late, the slaves' pmos phase} -20 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 60 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=c3}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 20 90 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l20 lab=VDD}
T {as N5} 380 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 60 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=c3}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
T {flop 1 master pass gate, nmos: 1 fin (a light load on EN's code buffer); gate c1, closes at DCO's rising edge before c2 opens the slave} 780 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 60 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 780 60 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 820 90 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 820 60 0 0 {name=l28 lab=VSS}
T {flop 1 master pass gate, pmos: 1 fin; gate c2} 1180 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 60 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 1180 60 0 0 {name=l30 lab=c2}
C {lab_pin.sym} 1220 90 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 1220 60 0 0 {name=l32 lab=VDD}
T {flop 1 master inverter: 1 fin, drives one pass gate} -20 365 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 320 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=m1b}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=VDD}
T {as N9} 380 365 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 320 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=m1b}
C {lab_pin.sym} 380 320 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 420 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l40 lab=VSS}
T {flop 1 slave pass gate, nmos: 1 fin; gate c2, transparent while DCO high} 780 365 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 320 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 780 320 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 820 350 0 0 {name=l43 lab=m1b}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=VSS}
T {flop 1 slave pass gate, pmos: 1 fin; gate c3} 1180 365 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 320 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 1180 320 0 0 {name=l46 lab=c3}
C {lab_pin.sym} 1220 350 0 0 {name=l47 lab=m1b}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=VDD}
T {flop 1 output inverter: 1 fin; q1 = EN sampled at DCO's rising edge (may be metastable: a whole DCO cycle to resolve before flop 2 samples)} -20 625 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 580 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=q1}
C {lab_pin.sym} -20 580 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 20 610 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 580 0 0 {name=l52 lab=VDD}
T {as N13} 380 625 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 580 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 380 580 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 420 610 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 580 0 0 {name=l56 lab=VSS}
T {flop 2 master pass gate, nmos: 1 fin; gate c1} 780 625 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 580 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 820 550 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 780 580 0 0 {name=l58 lab=c1}
C {lab_pin.sym} 820 610 0 0 {name=l59 lab=q1}
C {lab_pin.sym} 820 580 0 0 {name=l60 lab=VSS}
T {flop 2 master pass gate, pmos: 1 fin; gate c2} 1180 625 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 580 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 1220 550 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 1180 580 0 0 {name=l62 lab=c2}
C {lab_pin.sym} 1220 610 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 1220 580 0 0 {name=l64 lab=VDD}
T {flop 2 master inverter: 1 fin} -20 885 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 840 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 20 810 0 0 {name=l65 lab=m2b}
C {lab_pin.sym} -20 840 0 0 {name=l66 lab=m2}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 840 0 0 {name=l68 lab=VDD}
T {as N17} 380 885 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 840 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 420 810 0 0 {name=l69 lab=m2b}
C {lab_pin.sym} 380 840 0 0 {name=l70 lab=m2}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 840 0 0 {name=l72 lab=VSS}
T {flop 2 slave pass gate, nmos: 1 fin; gate c2} 780 885 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 840 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 820 810 0 0 {name=l73 lab=s2}
C {lab_pin.sym} 780 840 0 0 {name=l74 lab=c2}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=m2b}
C {lab_pin.sym} 820 840 0 0 {name=l76 lab=VSS}
T {flop 2 slave pass gate, pmos: 1 fin; gate c3} 1180 885 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 840 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 1220 810 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 1180 840 0 0 {name=l78 lab=c3}
C {lab_pin.sym} 1220 870 0 0 {name=l79 lab=m2b}
C {lab_pin.sym} 1220 840 0 0 {name=l80 lab=VDD}
T {flop 2 output inverter: 1 fin; q2, the synchronised enable, moves a pass gate and an inverter after c2 rises} -20 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1100 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=q2}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 20 1130 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l84 lab=VDD}
T {as N21} 380 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 1100 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 420 1070 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 420 1130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l88 lab=VSS}
T {latch pass gate, nmos: 1 fin; gate c1: opens as the NOR's clock input closes the gate (c1 high) and shuts as it opens it} 780 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 1100 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 820 1070 0 0 {name=l89 lab=lx}
C {lab_pin.sym} 780 1100 0 0 {name=l90 lab=c1}
C {lab_pin.sym} 820 1130 0 0 {name=l91 lab=q2}
C {lab_pin.sym} 820 1100 0 0 {name=l92 lab=VSS}
T {latch pass gate, pmos: 1 fin; gate c2: shut by the time flop 2's slave opens} 1180 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 1100 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 1220 1070 0 0 {name=l93 lab=lx}
C {lab_pin.sym} 1180 1100 0 0 {name=l94 lab=c2}
C {lab_pin.sym} 1220 1130 0 0 {name=l95 lab=q2}
C {lab_pin.sym} 1220 1100 0 0 {name=l96 lab=VDD}
T {latch inverter: 2 fins, drives the NOR's enable input (4 + 2 fins); enb = not EN, moves only while DCO is low} -20 1405 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1360 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} 20 1330 0 0 {name=l97 lab=enb}
C {lab_pin.sym} -20 1360 0 0 {name=l98 lab=lx}
C {lab_pin.sym} 20 1390 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1360 0 0 {name=l100 lab=VDD}
T {as N25} 380 1405 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 1360 0 0 {name=N26 l=20n nfin=2}
C {lab_pin.sym} 420 1330 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 380 1360 0 0 {name=l102 lab=lx}
C {lab_pin.sym} 420 1390 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 1360 0 0 {name=l104 lab=VSS}
T {NOR enable pmos: 4 fins, next to VDD (static while enabled); in series with N28, twice the nmos} 780 1405 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 1360 0 0 {name=N27 l=20n nfin=4}
C {lab_pin.sym} 820 1330 0 0 {name=l105 lab=pn}
C {lab_pin.sym} 780 1360 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 820 1390 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 820 1360 0 0 {name=l108 lab=VDD}
T {NOR clock pmos: 4 fins, next to the output (it switches every cycle); with N27 a pull-up as strong as N29's pull-down: DCOG's rise and fall equal, the duty kept} 1180 1405 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 1360 0 0 {name=N28 l=20n nfin=4}
C {lab_pin.sym} 1220 1330 0 0 {name=l109 lab=DCOG}
C {lab_pin.sym} 1180 1360 0 0 {name=l110 lab=c1}
C {lab_pin.sym} 1220 1390 0 0 {name=l111 lab=pn}
C {lab_pin.sym} 1220 1360 0 0 {name=l112 lab=VDD}
T {NOR clock nmos: 2 fins; DCOG = DCO and EN, into the output buffer's 2 + 2-fin first stage} -20 1665 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1620 0 0 {name=N29 l=20n nfin=2}
C {lab_pin.sym} 20 1590 0 0 {name=l113 lab=DCOG}
C {lab_pin.sym} -20 1620 0 0 {name=l114 lab=c1}
C {lab_pin.sym} 20 1650 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1620 0 0 {name=l116 lab=VSS}
T {NOR enable nmos: 2 fins; holds DCOG low while disabled} 380 1665 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 1620 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 420 1590 0 0 {name=l117 lab=DCOG}
C {lab_pin.sym} 380 1620 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 420 1650 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 420 1620 0 0 {name=l120 lab=VSS}
C {cap.sym} 0 1980 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1950 0 0 {name=l121 lab=c1}
C {lab_pin.sym} 0 2010 0 0 {name=l122 lab=VSS}
C {cap.sym} 150 1980 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 150 1950 0 0 {name=l123 lab=c2}
C {lab_pin.sym} 150 2010 0 0 {name=l124 lab=VSS}
C {cap.sym} 300 1980 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 300 1950 0 0 {name=l125 lab=c3}
C {lab_pin.sym} 300 2010 0 0 {name=l126 lab=VSS}
C {cap.sym} 450 1980 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 450 1950 0 0 {name=l127 lab=m1}
C {lab_pin.sym} 450 2010 0 0 {name=l128 lab=VSS}
C {cap.sym} 600 1980 0 0 {name=C5 value=\{wire*cscale\}}
C {lab_pin.sym} 600 1950 0 0 {name=l129 lab=m1b}
C {lab_pin.sym} 600 2010 0 0 {name=l130 lab=VSS}
C {cap.sym} 750 1980 0 0 {name=C6 value=\{wire*cscale\}}
C {lab_pin.sym} 750 1950 0 0 {name=l131 lab=s1}
C {lab_pin.sym} 750 2010 0 0 {name=l132 lab=VSS}
C {cap.sym} 900 1980 0 0 {name=C7 value=\{wire*cscale\}}
C {lab_pin.sym} 900 1950 0 0 {name=l133 lab=q1}
C {lab_pin.sym} 900 2010 0 0 {name=l134 lab=VSS}
C {cap.sym} 1050 1980 0 0 {name=C8 value=\{wire*cscale\}}
C {lab_pin.sym} 1050 1950 0 0 {name=l135 lab=m2}
C {lab_pin.sym} 1050 2010 0 0 {name=l136 lab=VSS}
C {cap.sym} 1200 1980 0 0 {name=C9 value=\{wire*cscale\}}
C {lab_pin.sym} 1200 1950 0 0 {name=l137 lab=m2b}
C {lab_pin.sym} 1200 2010 0 0 {name=l138 lab=VSS}
C {cap.sym} 1350 1980 0 0 {name=C10 value=\{wire*cscale\}}
C {lab_pin.sym} 1350 1950 0 0 {name=l139 lab=s2}
C {lab_pin.sym} 1350 2010 0 0 {name=l140 lab=VSS}
C {cap.sym} 1500 1980 0 0 {name=C11 value=\{wire*cscale\}}
C {lab_pin.sym} 1500 1950 0 0 {name=l141 lab=q2}
C {lab_pin.sym} 1500 2010 0 0 {name=l142 lab=VSS}
C {cap.sym} 1650 1980 0 0 {name=C12 value=\{wire*cscale\}}
C {lab_pin.sym} 1650 1950 0 0 {name=l143 lab=lx}
C {lab_pin.sym} 1650 2010 0 0 {name=l144 lab=VSS}
C {cap.sym} 1800 1980 0 0 {name=C13 value=\{wire*cscale\}}
C {lab_pin.sym} 1800 1950 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 1800 2010 0 0 {name=l146 lab=VSS}
C {cap.sym} 1950 1980 0 0 {name=C14 value=\{wire*cscale\}}
C {lab_pin.sym} 1950 1950 0 0 {name=l147 lab=pn}
C {lab_pin.sym} 1950 2010 0 0 {name=l148 lab=VSS}
C {cap.sym} 2100 1980 0 0 {name=C15 value=\{wire*cscale\}}
C {lab_pin.sym} 2100 1950 0 0 {name=l149 lab=DCOG}
C {lab_pin.sym} 2100 2010 0 0 {name=l150 lab=VSS}
