v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell of a Vaucher chain. Flop 1 (counter): Q1 <- NOR(Q1, QM.P); FOUT = not Q1 rises at the decision edge. Flop M (modulus): QM <- Q1.MODIN, taken as NOR(FOUT, MODINB). MODOUT = QM is high for one FIN period once per chain cycle; both stored outputs are mostly low and never stay high across an edge, so the TSPC output glitch never shows. Active-low modulus chain: MODINB, MODOUTB.} -400 -500 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=FIN}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=MODINB}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=P}
C {opin.sym} -400 -280 0 0 {name=p4 lab=FOUT}
C {opin.sym} -400 -240 0 0 {name=p5 lab=MODOUT}
C {opin.sym} -400 -200 0 0 {name=p6 lab=MODOUTB}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {AOI pull-up A: 4 fins, one of three in series, X1 must rise within half a period at 8 GHz ss} -20 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 l=20n nfin=4}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=Q1}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {AOI pull-up B: 4 fins, as N1} 380 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 -200 0 0 {name=N2 l=20n nfin=4}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=b1}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=MODOUT}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {AOI pull-up C: 4 fins, as N1} 780 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 -200 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=P}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VDD}
T {clock pmos of stage 1, next to X1: 2 fins, small so that its gate-drain coupling kicks X1 little when the clock rises} 1180 -155 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 -200 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 1220 -230 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=FIN}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=VDD}
T {AOI pull-down A: 2 fins, a single device} -20 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 60 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=X1}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=Q1}
C {lab_pin.sym} 20 90 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l20 lab=VSS}
T {AOI pull-down B: 2 fins, two in series with N7} 380 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 60 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=MODOUT}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=c1}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
T {AOI pull-down C: 2 fins, static code bit} 780 105 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 60 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 780 60 0 0 {name=l26 lab=P}
C {lab_pin.sym} 820 90 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 60 0 0 {name=l28 lab=VSS}
T {stage 2 precharge: 2 fins, half a period to charge Y1} 1180 105 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 60 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=Y1}
C {lab_pin.sym} 1180 60 0 0 {name=l30 lab=FIN}
C {lab_pin.sym} 1220 90 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l32 lab=VDD}
T {stage 2 evaluate: 3 fins, Y1 must fall fast (sets the hold race and the cell delay)} -20 365 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 320 0 0 {name=N9 l=20n nfin=3}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=Y1}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=e1}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=VSS}
T {stage 2 clock foot: 3 fins, as N9} 380 365 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 320 0 0 {name=N10 l=20n nfin=3}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=e1}
C {lab_pin.sym} 380 320 0 0 {name=l38 lab=FIN}
C {lab_pin.sym} 420 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l40 lab=VSS}
T {Y1 keeper: 1 fin, holds Y1 high through a long clock-high phase of a slow cell against the kick X1 gets when Q1 falls} 780 365 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 320 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=Y1}
C {lab_pin.sym} 780 320 0 0 {name=l42 lab=Q1}
C {lab_pin.sym} 820 350 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=VDD}
T {stage 3 pull-up: 3 fins, drives the FOUT inverter and both stage-1 gates} 1180 365 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 320 0 0 {name=N11 l=20n nfin=3}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=Q1}
C {lab_pin.sym} 1180 320 0 0 {name=l46 lab=Y1}
C {lab_pin.sym} 1220 350 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=VDD}
T {stage 3 clock nmos next to Q1: 3 fins, isolates Q1 while the clock is low (no charge sharing with f1)} -20 625 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 580 0 0 {name=N12 l=20n nfin=3}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=Q1}
C {lab_pin.sym} -20 580 0 0 {name=l50 lab=FIN}
C {lab_pin.sym} 20 610 0 0 {name=l51 lab=f1}
C {lab_pin.sym} 20 580 0 0 {name=l52 lab=VSS}
T {stage 3 pull-down: 3 fins, as N12} 380 625 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 580 0 0 {name=N13 l=20n nfin=3}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=f1}
C {lab_pin.sym} 380 580 0 0 {name=l54 lab=Y1}
C {lab_pin.sym} 420 610 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 580 0 0 {name=l56 lab=VSS}
T {FOUT inverter: 3 fins, clocks the next cell (8 gates) and N15/N18} 780 625 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 580 0 0 {name=N14 l=20n nfin=3}
C {lab_pin.sym} 820 550 0 0 {name=l57 lab=FOUT}
C {lab_pin.sym} 780 580 0 0 {name=l58 lab=Q1}
C {lab_pin.sym} 820 610 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 820 580 0 0 {name=l60 lab=VDD}
T {FOUT inverter: 3 fins, equal edges with N14} 1180 625 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 580 0 0 {name=N15 l=20n nfin=3}
C {lab_pin.sym} 1220 550 0 0 {name=l61 lab=FOUT}
C {lab_pin.sym} 1180 580 0 0 {name=l62 lab=Q1}
C {lab_pin.sym} 1220 610 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 580 0 0 {name=l64 lab=VSS}
T {NOR pull-up: 3 fins, one of three in series (FOUT, MODINB, clock)} -20 885 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 840 0 0 {name=N16 l=20n nfin=3}
C {lab_pin.sym} 20 810 0 0 {name=l65 lab=a2}
C {lab_pin.sym} -20 840 0 0 {name=l66 lab=FOUT}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 840 0 0 {name=l68 lab=VDD}
T {NOR pull-up: 3 fins, as N16} 380 885 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 840 0 0 {name=N17 l=20n nfin=3}
C {lab_pin.sym} 420 810 0 0 {name=l69 lab=b2}
C {lab_pin.sym} 380 840 0 0 {name=l70 lab=MODINB}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=a2}
C {lab_pin.sym} 420 840 0 0 {name=l72 lab=VDD}
T {clock pmos of stage 1, next to XM: 2 fins, as N4} 780 885 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 840 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 820 810 0 0 {name=l73 lab=XM}
C {lab_pin.sym} 780 840 0 0 {name=l74 lab=FIN}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 820 840 0 0 {name=l76 lab=VDD}
T {NOR pull-down: 2 fins, single device} 1180 885 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 840 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 1220 810 0 0 {name=l77 lab=XM}
C {lab_pin.sym} 1180 840 0 0 {name=l78 lab=FOUT}
C {lab_pin.sym} 1220 870 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 840 0 0 {name=l80 lab=VSS}
T {NOR pull-down: 2 fins, single device} -20 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1100 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=XM}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=MODINB}
C {lab_pin.sym} 20 1130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l84 lab=VSS}
T {stage 2 precharge: 2 fins, as N8} 380 1145 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1100 0 0 {name=N21 l=20n nfin=2}
C {lab_pin.sym} 420 1070 0 0 {name=l85 lab=YM}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=FIN}
C {lab_pin.sym} 420 1130 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 420 1100 0 0 {name=l88 lab=VDD}
T {stage 2 evaluate: 3 fins, as N9} 780 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 1100 0 0 {name=N22 l=20n nfin=3}
C {lab_pin.sym} 820 1070 0 0 {name=l89 lab=YM}
C {lab_pin.sym} 780 1100 0 0 {name=l90 lab=XM}
C {lab_pin.sym} 820 1130 0 0 {name=l91 lab=e2}
C {lab_pin.sym} 820 1100 0 0 {name=l92 lab=VSS}
T {stage 2 clock foot: 3 fins, as N10} 1180 1145 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1100 0 0 {name=N23 l=20n nfin=3}
C {lab_pin.sym} 1220 1070 0 0 {name=l93 lab=e2}
C {lab_pin.sym} 1180 1100 0 0 {name=l94 lab=FIN}
C {lab_pin.sym} 1220 1130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l96 lab=VSS}
T {YM keeper: 1 fin, as N29} -20 1405 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1360 0 0 {name=N30 l=20n nfin=1}
C {lab_pin.sym} 20 1330 0 0 {name=l97 lab=YM}
C {lab_pin.sym} -20 1360 0 0 {name=l98 lab=MODOUT}
C {lab_pin.sym} 20 1390 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1360 0 0 {name=l100 lab=VDD}
T {stage 3 pull-up: 3 fins, MODOUT of the first cell is DIV into the retime flop} 380 1405 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 1360 0 0 {name=N24 l=20n nfin=3}
C {lab_pin.sym} 420 1330 0 0 {name=l101 lab=MODOUT}
C {lab_pin.sym} 380 1360 0 0 {name=l102 lab=YM}
C {lab_pin.sym} 420 1390 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 420 1360 0 0 {name=l104 lab=VDD}
T {stage 3 clock nmos next to MODOUT: 3 fins, as N12} 780 1405 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 1360 0 0 {name=N25 l=20n nfin=3}
C {lab_pin.sym} 820 1330 0 0 {name=l105 lab=MODOUT}
C {lab_pin.sym} 780 1360 0 0 {name=l106 lab=FIN}
C {lab_pin.sym} 820 1390 0 0 {name=l107 lab=f2}
C {lab_pin.sym} 820 1360 0 0 {name=l108 lab=VSS}
T {stage 3 pull-down: 3 fins, as N25} 1180 1405 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1360 0 0 {name=N26 l=20n nfin=3}
C {lab_pin.sym} 1220 1330 0 0 {name=l109 lab=f2}
C {lab_pin.sym} 1180 1360 0 0 {name=l110 lab=YM}
C {lab_pin.sym} 1220 1390 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1360 0 0 {name=l112 lab=VSS}
T {MODOUTB inverter: 2 fins, drives two gates of the previous cell} -20 1665 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1620 0 0 {name=N27 l=20n nfin=2}
C {lab_pin.sym} 20 1590 0 0 {name=l113 lab=MODOUTB}
C {lab_pin.sym} -20 1620 0 0 {name=l114 lab=MODOUT}
C {lab_pin.sym} 20 1650 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 20 1620 0 0 {name=l116 lab=VDD}
T {MODOUTB inverter: 2 fins, as N27} 380 1665 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 1620 0 0 {name=N28 l=20n nfin=2}
C {lab_pin.sym} 420 1590 0 0 {name=l117 lab=MODOUTB}
C {lab_pin.sym} 380 1620 0 0 {name=l118 lab=MODOUT}
C {lab_pin.sym} 420 1650 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 420 1620 0 0 {name=l120 lab=VSS}
C {cap.sym} 0 1980 0 0 {name=C1 value=\{wire*cscale\}}
C {lab_pin.sym} 0 1950 0 0 {name=l121 lab=a1}
C {lab_pin.sym} 0 2010 0 0 {name=l122 lab=VSS}
C {cap.sym} 150 1980 0 0 {name=C2 value=\{wire*cscale\}}
C {lab_pin.sym} 150 1950 0 0 {name=l123 lab=Q1}
C {lab_pin.sym} 150 2010 0 0 {name=l124 lab=VSS}
C {cap.sym} 300 1980 0 0 {name=C3 value=\{wire*cscale\}}
C {lab_pin.sym} 300 1950 0 0 {name=l125 lab=b1}
C {lab_pin.sym} 300 2010 0 0 {name=l126 lab=VSS}
C {cap.sym} 450 1980 0 0 {name=C4 value=\{wire*cscale\}}
C {lab_pin.sym} 450 1950 0 0 {name=l127 lab=MODOUT}
C {lab_pin.sym} 450 2010 0 0 {name=l128 lab=VSS}
C {cap.sym} 600 1980 0 0 {name=C5 value=\{wire*cscale\}}
C {lab_pin.sym} 600 1950 0 0 {name=l129 lab=X1}
C {lab_pin.sym} 600 2010 0 0 {name=l130 lab=VSS}
C {cap.sym} 750 1980 0 0 {name=C6 value=\{wire*cscale\}}
C {lab_pin.sym} 750 1950 0 0 {name=l131 lab=c1}
C {lab_pin.sym} 750 2010 0 0 {name=l132 lab=VSS}
C {cap.sym} 900 1980 0 0 {name=C7 value=\{wire*cscale\}}
C {lab_pin.sym} 900 1950 0 0 {name=l133 lab=Y1}
C {lab_pin.sym} 900 2010 0 0 {name=l134 lab=VSS}
C {cap.sym} 1050 1980 0 0 {name=C8 value=\{wire*cscale\}}
C {lab_pin.sym} 1050 1950 0 0 {name=l135 lab=e1}
C {lab_pin.sym} 1050 2010 0 0 {name=l136 lab=VSS}
C {cap.sym} 1200 1980 0 0 {name=C9 value=\{wire*cscale\}}
C {lab_pin.sym} 1200 1950 0 0 {name=l137 lab=f1}
C {lab_pin.sym} 1200 2010 0 0 {name=l138 lab=VSS}
C {cap.sym} 1350 1980 0 0 {name=C10 value=\{wire*cscale\}}
C {lab_pin.sym} 1350 1950 0 0 {name=l139 lab=FOUT}
C {lab_pin.sym} 1350 2010 0 0 {name=l140 lab=VSS}
C {cap.sym} 1500 1980 0 0 {name=C11 value=\{wire*cscale\}}
C {lab_pin.sym} 1500 1950 0 0 {name=l141 lab=a2}
C {lab_pin.sym} 1500 2010 0 0 {name=l142 lab=VSS}
C {cap.sym} 1650 1980 0 0 {name=C12 value=\{wire*cscale\}}
C {lab_pin.sym} 1650 1950 0 0 {name=l143 lab=b2}
C {lab_pin.sym} 1650 2010 0 0 {name=l144 lab=VSS}
C {cap.sym} 1800 1980 0 0 {name=C13 value=\{wire*cscale\}}
C {lab_pin.sym} 1800 1950 0 0 {name=l145 lab=XM}
C {lab_pin.sym} 1800 2010 0 0 {name=l146 lab=VSS}
C {cap.sym} 1950 1980 0 0 {name=C14 value=\{wire*cscale\}}
C {lab_pin.sym} 1950 1950 0 0 {name=l147 lab=YM}
C {lab_pin.sym} 1950 2010 0 0 {name=l148 lab=VSS}
C {cap.sym} 2100 1980 0 0 {name=C15 value=\{wire*cscale\}}
C {lab_pin.sym} 2100 1950 0 0 {name=l149 lab=e2}
C {lab_pin.sym} 2100 2010 0 0 {name=l150 lab=VSS}
C {cap.sym} 2250 1980 0 0 {name=C16 value=\{wire*cscale\}}
C {lab_pin.sym} 2250 1950 0 0 {name=l151 lab=f2}
C {lab_pin.sym} 2250 2010 0 0 {name=l152 lab=VSS}
C {cap.sym} 2400 1980 0 0 {name=C17 value=\{wire*cscale\}}
C {lab_pin.sym} 2400 1950 0 0 {name=l153 lab=MODOUTB}
C {lab_pin.sym} 2400 2010 0 0 {name=l154 lab=VSS}
