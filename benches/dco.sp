* Bench "dco": the transistor DCO with its real next stages, every band and the bank ends in one transient.
* Every code bit comes from a source through 1 kohm into a code buffer (codebuf) sized as in spice/adpll.sp.
* The band code counts 0..63, one band each tb; inside a band four phases:
*   A (ta after the band step): I = 0,   P = 0    (the band's low end; band 0 gives f_min)
*   B (tp):                     I = 127, P = 0    (the band's high end at P = 0: the integral span)
*   C (tp):                     I = 127, P = 30   (band 63 gives f_max; C - B is the proportional span)
*   D (tp):                     I = 64,  P = 0    (the middle curve of the tuning plot)
* The three ring nodes and the DCO's supply current are written at every step; benches/dco_post.py
* measures each phase's frequency after a settling time from the nodes' rising crossings (identical
* stages: the three nodes rise a third of a period apart, so even the slowest bands at ss give several
* edges in a phase) and prints the figures.
* A second run (design review R16) then takes the operating codes: from the sweep's phases the control
* section finds, for 6.5 and 4.0 GHz, the band where the loop sits (the target inside the band's span at
* P = 15, I nearest mid-scale) and its integral code, and runs the same deck again with the code sources
* switched to those codes (opm = 1): for each target, five phases at that band of
*   op (I, P = 15), P = 0, P = 30 (kp at the I where the loop sits), I + 8, I - 8 (ki, P = 15);
* the P steps come first: they settle within a period, while a step that connects many integral units
* leaves the ring drifting for a few periods (schematic, runs build/fit/dev/run1_tt and settle_tt of
* benches/model_fit.py, 20 Dec 2026). The second run writes dco_op.txt, and benches/dco_post.py prints kp_op65_mhz, ki_op65_mhz, op65_band, op65_i and the
* same for 4.0 GHz (op40_*).
* Supply pushing (design review R17): in the second run, at each target's operating codes (I, P = 15)
* and before its P = 0 phase, the DCO's own supply (source Vpush in series with Vdco) steps by +dvp and
* then by -dvp for a window each, and back at the P step; dco_post.py prints push_mhz_per_mv_op65 and
* _op40, (f(+dvp) - f(-dvp)) / (2 dvp). Only the DCO's supply moves: the code buffers, the divider, the
* retime flop and the output buffer stay on vdd, so the figure is the ring's own pushing.
* Loads: OUTA -> divider's first cell (spice/div.sp) and the retime flop's clock; OUTB -> TDC (spice/tdc.sp)
* DCO input with CAL = 0; OUTC -> output buffer (cell outbuf) into 20 fF.
.include spice/dco.sp

.param t0=5n ta=1.2n tp=0.9n tr=20p rsrc=1k
.param tb={ta+3*tp}
.csparam t0c={t0}
.csparam tac={ta}
.csparam tpc={tp}
* the second run (R16): opm = 1 silences the sweep's sources and plays the operating codes; its phases
* start at q1 .. q9 (ost: the ring's start at the 6.5 GHz codes; osw, obw: settling after an I or P step
* and after the band step; ow65, ow40: windows, three periods); dco_post.py reads these five values
.param opm=0 ob65=47 oi65=64 ob40=20 oi40=64
.param ost=1.6n osw=0.3n obw=0.45n ow65=0.5n ow40=0.75n
* supply pushing: dvp, the DCO supply's step each way (5 mV: a few mV of ripple is what R17 weighs, and
* 10 mV apart moves the ring by tens of MHz, far above the windows' resolution of about 1 MHz); osv,
* settling after a supply step (the ring's rails VP and VN follow within a period; 0.3 ns as for a P
* step). qv1, qv2: the 6.5 GHz steps (+dvp, -dvp) after its op window; qv3, qv4 the 4.0 GHz ones.
.param dvp=5m osv=0.3n
.param qv1={ost} qv2={qv1+osv+ow65}
.param q1={qv2+osv+ow65} q2={q1+osw+ow65} q3={q2+osw+ow65} q4={q3+osw+ow65} q5={q4+osw+ow65}
.param qv3={q5+obw+ow40} qv4={qv3+osv+ow40}
.param q6={qv4+osv+ow40} q7={q6+osw+ow40} q8={q7+osw+ow40} q9={q8+osw+ow40} qend={q9+osw+ow40}
.csparam qendc={qend}
* bit D (1, 2, 4 ..) of code C, and its source level in the second run
.func bt(c, d) {floor(c/d) - 2*floor(c/(2*d))}
.func vb(c, d) {vdd*opm*bt(c, d)}

* the supplies ramp up in 100 ps from zero (the divider's dynamic flops have no DC operating point
* with the ring at its metastable point); the codes start counting at t0, and until then every bank
* sits at its slowest code (the ring leaves its metastable start by 3 ns at ss), so the slowest
* frequency is read over the last nanosecond before t0 and band 0's first phase
Vdco vddd0 0 pwl(0 0 100p {vdd})
* the DCO supply's steps for the pushing figure, second run only (opm = 1), 20 ps edges
Vpush vddd vddd0 pwl(0 0 {qv1} 0 {qv1+tr} {dvp*opm} {qv2} {dvp*opm} {qv2+tr} {-dvp*opm} {q1} {-dvp*opm}
+ {q1+tr} 0 {qv3} 0 {qv3+tr} {dvp*opm} {qv4} {dvp*opm} {qv4+tr} {-dvp*opm} {q6} {-dvp*opm} {q6+tr} 0)
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* ---- code sources -> 1 kohm -> codebuf (the bench's copy of the logic-to-analog interface); the largest
* input of each bank (b5r: 64 + 64 input fins; i6r, p4r) is written too, and dco_post.py prints how long
* it takes to settle after its source's edge (codein_settle_ps), against the phases' settling times
* band bits: a binary counter, one count each tb
VB0 b0w 0 pulse(0 {vdd*(1-opm)} {t0+1*tb} {tr} {tr} {1*tb-tr} {2*tb})
VB1 b1w 0 pulse(0 {vdd*(1-opm)} {t0+2*tb} {tr} {tr} {2*tb-tr} {4*tb})
VB2 b2w 0 pulse(0 {vdd*(1-opm)} {t0+4*tb} {tr} {tr} {4*tb-tr} {8*tb})
VB3 b3w 0 pulse(0 {vdd*(1-opm)} {t0+8*tb} {tr} {tr} {8*tb-tr} {16*tb})
VB4 b4w 0 pulse(0 {vdd*(1-opm)} {t0+16*tb} {tr} {tr} {16*tb-tr} {32*tb})
VB5 b5w 0 pulse(0 {vdd*(1-opm)} {t0+32*tb} {tr} {tr} {32*tb-tr} {64*tb})
* integral bits 0..5: high in phases B and C; bit 6: high in B, C and D
VI0 i0w 0 pulse(0 {vdd*(1-opm)} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI1 i1w 0 pulse(0 {vdd*(1-opm)} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI2 i2w 0 pulse(0 {vdd*(1-opm)} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI3 i3w 0 pulse(0 {vdd*(1-opm)} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI4 i4w 0 pulse(0 {vdd*(1-opm)} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI5 i5w 0 pulse(0 {vdd*(1-opm)} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI6 i6w 0 pulse(0 {vdd*(1-opm)} {t0+ta} {tr} {tr} {3*tp-tr} {tb})
* proportional bits: P = 30 (11110) in phase C, else 0
VP0 p0w 0 0
VP1 p1w 0 pulse(0 {vdd*(1-opm)} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
VP2 p2w 0 pulse(0 {vdd*(1-opm)} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
VP3 p3w 0 pulse(0 {vdd*(1-opm)} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
VP4 p4w 0 pulse(0 {vdd*(1-opm)} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
* the second run's sources, in series with the sweep's (0 V throughout the sweep)
VOB0 b0s b0w pwl(0 {vb(ob65,1)} {q1} {vb(ob65,1)} {q1+tr} {vb(ob65,1)} {q2} {vb(ob65,1)} {q2+tr} {vb(ob65,1)} {q3} {vb(ob65,1)} {q3+tr} {vb(ob65,1)} {q4} {vb(ob65,1)} {q4+tr} {vb(ob65,1)}
+ {q5} {vb(ob65,1)} {q5+tr} {vb(ob40,1)} {q6} {vb(ob40,1)} {q6+tr} {vb(ob40,1)} {q7} {vb(ob40,1)} {q7+tr} {vb(ob40,1)} {q8} {vb(ob40,1)} {q8+tr} {vb(ob40,1)} {q9} {vb(ob40,1)} {q9+tr} {vb(ob40,1)})
VOB1 b1s b1w pwl(0 {vb(ob65,2)} {q1} {vb(ob65,2)} {q1+tr} {vb(ob65,2)} {q2} {vb(ob65,2)} {q2+tr} {vb(ob65,2)} {q3} {vb(ob65,2)} {q3+tr} {vb(ob65,2)} {q4} {vb(ob65,2)} {q4+tr} {vb(ob65,2)}
+ {q5} {vb(ob65,2)} {q5+tr} {vb(ob40,2)} {q6} {vb(ob40,2)} {q6+tr} {vb(ob40,2)} {q7} {vb(ob40,2)} {q7+tr} {vb(ob40,2)} {q8} {vb(ob40,2)} {q8+tr} {vb(ob40,2)} {q9} {vb(ob40,2)} {q9+tr} {vb(ob40,2)})
VOB2 b2s b2w pwl(0 {vb(ob65,4)} {q1} {vb(ob65,4)} {q1+tr} {vb(ob65,4)} {q2} {vb(ob65,4)} {q2+tr} {vb(ob65,4)} {q3} {vb(ob65,4)} {q3+tr} {vb(ob65,4)} {q4} {vb(ob65,4)} {q4+tr} {vb(ob65,4)}
+ {q5} {vb(ob65,4)} {q5+tr} {vb(ob40,4)} {q6} {vb(ob40,4)} {q6+tr} {vb(ob40,4)} {q7} {vb(ob40,4)} {q7+tr} {vb(ob40,4)} {q8} {vb(ob40,4)} {q8+tr} {vb(ob40,4)} {q9} {vb(ob40,4)} {q9+tr} {vb(ob40,4)})
VOB3 b3s b3w pwl(0 {vb(ob65,8)} {q1} {vb(ob65,8)} {q1+tr} {vb(ob65,8)} {q2} {vb(ob65,8)} {q2+tr} {vb(ob65,8)} {q3} {vb(ob65,8)} {q3+tr} {vb(ob65,8)} {q4} {vb(ob65,8)} {q4+tr} {vb(ob65,8)}
+ {q5} {vb(ob65,8)} {q5+tr} {vb(ob40,8)} {q6} {vb(ob40,8)} {q6+tr} {vb(ob40,8)} {q7} {vb(ob40,8)} {q7+tr} {vb(ob40,8)} {q8} {vb(ob40,8)} {q8+tr} {vb(ob40,8)} {q9} {vb(ob40,8)} {q9+tr} {vb(ob40,8)})
VOB4 b4s b4w pwl(0 {vb(ob65,16)} {q1} {vb(ob65,16)} {q1+tr} {vb(ob65,16)} {q2} {vb(ob65,16)} {q2+tr} {vb(ob65,16)} {q3} {vb(ob65,16)} {q3+tr} {vb(ob65,16)} {q4} {vb(ob65,16)} {q4+tr} {vb(ob65,16)}
+ {q5} {vb(ob65,16)} {q5+tr} {vb(ob40,16)} {q6} {vb(ob40,16)} {q6+tr} {vb(ob40,16)} {q7} {vb(ob40,16)} {q7+tr} {vb(ob40,16)} {q8} {vb(ob40,16)} {q8+tr} {vb(ob40,16)} {q9} {vb(ob40,16)} {q9+tr} {vb(ob40,16)})
VOB5 b5s b5w pwl(0 {vb(ob65,32)} {q1} {vb(ob65,32)} {q1+tr} {vb(ob65,32)} {q2} {vb(ob65,32)} {q2+tr} {vb(ob65,32)} {q3} {vb(ob65,32)} {q3+tr} {vb(ob65,32)} {q4} {vb(ob65,32)} {q4+tr} {vb(ob65,32)}
+ {q5} {vb(ob65,32)} {q5+tr} {vb(ob40,32)} {q6} {vb(ob40,32)} {q6+tr} {vb(ob40,32)} {q7} {vb(ob40,32)} {q7+tr} {vb(ob40,32)} {q8} {vb(ob40,32)} {q8+tr} {vb(ob40,32)} {q9} {vb(ob40,32)} {q9+tr} {vb(ob40,32)})
VOI0 i0s i0w pwl(0 {vb(oi65,1)} {q1} {vb(oi65,1)} {q1+tr} {vb(oi65,1)} {q2} {vb(oi65,1)} {q2+tr} {vb(oi65,1)} {q3} {vb(oi65,1)} {q3+tr} {vb(oi65+8,1)} {q4} {vb(oi65+8,1)} {q4+tr} {vb(oi65-8,1)}
+ {q5} {vb(oi65-8,1)} {q5+tr} {vb(oi40,1)} {q6} {vb(oi40,1)} {q6+tr} {vb(oi40,1)} {q7} {vb(oi40,1)} {q7+tr} {vb(oi40,1)} {q8} {vb(oi40,1)} {q8+tr} {vb(oi40+8,1)} {q9} {vb(oi40+8,1)} {q9+tr} {vb(oi40-8,1)})
VOI1 i1s i1w pwl(0 {vb(oi65,2)} {q1} {vb(oi65,2)} {q1+tr} {vb(oi65,2)} {q2} {vb(oi65,2)} {q2+tr} {vb(oi65,2)} {q3} {vb(oi65,2)} {q3+tr} {vb(oi65+8,2)} {q4} {vb(oi65+8,2)} {q4+tr} {vb(oi65-8,2)}
+ {q5} {vb(oi65-8,2)} {q5+tr} {vb(oi40,2)} {q6} {vb(oi40,2)} {q6+tr} {vb(oi40,2)} {q7} {vb(oi40,2)} {q7+tr} {vb(oi40,2)} {q8} {vb(oi40,2)} {q8+tr} {vb(oi40+8,2)} {q9} {vb(oi40+8,2)} {q9+tr} {vb(oi40-8,2)})
VOI2 i2s i2w pwl(0 {vb(oi65,4)} {q1} {vb(oi65,4)} {q1+tr} {vb(oi65,4)} {q2} {vb(oi65,4)} {q2+tr} {vb(oi65,4)} {q3} {vb(oi65,4)} {q3+tr} {vb(oi65+8,4)} {q4} {vb(oi65+8,4)} {q4+tr} {vb(oi65-8,4)}
+ {q5} {vb(oi65-8,4)} {q5+tr} {vb(oi40,4)} {q6} {vb(oi40,4)} {q6+tr} {vb(oi40,4)} {q7} {vb(oi40,4)} {q7+tr} {vb(oi40,4)} {q8} {vb(oi40,4)} {q8+tr} {vb(oi40+8,4)} {q9} {vb(oi40+8,4)} {q9+tr} {vb(oi40-8,4)})
VOI3 i3s i3w pwl(0 {vb(oi65,8)} {q1} {vb(oi65,8)} {q1+tr} {vb(oi65,8)} {q2} {vb(oi65,8)} {q2+tr} {vb(oi65,8)} {q3} {vb(oi65,8)} {q3+tr} {vb(oi65+8,8)} {q4} {vb(oi65+8,8)} {q4+tr} {vb(oi65-8,8)}
+ {q5} {vb(oi65-8,8)} {q5+tr} {vb(oi40,8)} {q6} {vb(oi40,8)} {q6+tr} {vb(oi40,8)} {q7} {vb(oi40,8)} {q7+tr} {vb(oi40,8)} {q8} {vb(oi40,8)} {q8+tr} {vb(oi40+8,8)} {q9} {vb(oi40+8,8)} {q9+tr} {vb(oi40-8,8)})
VOI4 i4s i4w pwl(0 {vb(oi65,16)} {q1} {vb(oi65,16)} {q1+tr} {vb(oi65,16)} {q2} {vb(oi65,16)} {q2+tr} {vb(oi65,16)} {q3} {vb(oi65,16)} {q3+tr} {vb(oi65+8,16)} {q4} {vb(oi65+8,16)} {q4+tr} {vb(oi65-8,16)}
+ {q5} {vb(oi65-8,16)} {q5+tr} {vb(oi40,16)} {q6} {vb(oi40,16)} {q6+tr} {vb(oi40,16)} {q7} {vb(oi40,16)} {q7+tr} {vb(oi40,16)} {q8} {vb(oi40,16)} {q8+tr} {vb(oi40+8,16)} {q9} {vb(oi40+8,16)} {q9+tr} {vb(oi40-8,16)})
VOI5 i5s i5w pwl(0 {vb(oi65,32)} {q1} {vb(oi65,32)} {q1+tr} {vb(oi65,32)} {q2} {vb(oi65,32)} {q2+tr} {vb(oi65,32)} {q3} {vb(oi65,32)} {q3+tr} {vb(oi65+8,32)} {q4} {vb(oi65+8,32)} {q4+tr} {vb(oi65-8,32)}
+ {q5} {vb(oi65-8,32)} {q5+tr} {vb(oi40,32)} {q6} {vb(oi40,32)} {q6+tr} {vb(oi40,32)} {q7} {vb(oi40,32)} {q7+tr} {vb(oi40,32)} {q8} {vb(oi40,32)} {q8+tr} {vb(oi40+8,32)} {q9} {vb(oi40+8,32)} {q9+tr} {vb(oi40-8,32)})
VOI6 i6s i6w pwl(0 {vb(oi65,64)} {q1} {vb(oi65,64)} {q1+tr} {vb(oi65,64)} {q2} {vb(oi65,64)} {q2+tr} {vb(oi65,64)} {q3} {vb(oi65,64)} {q3+tr} {vb(oi65+8,64)} {q4} {vb(oi65+8,64)} {q4+tr} {vb(oi65-8,64)}
+ {q5} {vb(oi65-8,64)} {q5+tr} {vb(oi40,64)} {q6} {vb(oi40,64)} {q6+tr} {vb(oi40,64)} {q7} {vb(oi40,64)} {q7+tr} {vb(oi40,64)} {q8} {vb(oi40,64)} {q8+tr} {vb(oi40+8,64)} {q9} {vb(oi40+8,64)} {q9+tr} {vb(oi40-8,64)})
VOP0 p0s p0w pwl(0 {vb(15,1)} {q1} {vb(15,1)} {q1+tr} {vb(0,1)} {q2} {vb(0,1)} {q2+tr} {vb(30,1)} {q3} {vb(30,1)} {q3+tr} {vb(15,1)} {q4} {vb(15,1)} {q4+tr} {vb(15,1)}
+ {q5} {vb(15,1)} {q5+tr} {vb(15,1)} {q6} {vb(15,1)} {q6+tr} {vb(0,1)} {q7} {vb(0,1)} {q7+tr} {vb(30,1)} {q8} {vb(30,1)} {q8+tr} {vb(15,1)} {q9} {vb(15,1)} {q9+tr} {vb(15,1)})
VOP1 p1s p1w pwl(0 {vb(15,2)} {q1} {vb(15,2)} {q1+tr} {vb(0,2)} {q2} {vb(0,2)} {q2+tr} {vb(30,2)} {q3} {vb(30,2)} {q3+tr} {vb(15,2)} {q4} {vb(15,2)} {q4+tr} {vb(15,2)}
+ {q5} {vb(15,2)} {q5+tr} {vb(15,2)} {q6} {vb(15,2)} {q6+tr} {vb(0,2)} {q7} {vb(0,2)} {q7+tr} {vb(30,2)} {q8} {vb(30,2)} {q8+tr} {vb(15,2)} {q9} {vb(15,2)} {q9+tr} {vb(15,2)})
VOP2 p2s p2w pwl(0 {vb(15,4)} {q1} {vb(15,4)} {q1+tr} {vb(0,4)} {q2} {vb(0,4)} {q2+tr} {vb(30,4)} {q3} {vb(30,4)} {q3+tr} {vb(15,4)} {q4} {vb(15,4)} {q4+tr} {vb(15,4)}
+ {q5} {vb(15,4)} {q5+tr} {vb(15,4)} {q6} {vb(15,4)} {q6+tr} {vb(0,4)} {q7} {vb(0,4)} {q7+tr} {vb(30,4)} {q8} {vb(30,4)} {q8+tr} {vb(15,4)} {q9} {vb(15,4)} {q9+tr} {vb(15,4)})
VOP3 p3s p3w pwl(0 {vb(15,8)} {q1} {vb(15,8)} {q1+tr} {vb(0,8)} {q2} {vb(0,8)} {q2+tr} {vb(30,8)} {q3} {vb(30,8)} {q3+tr} {vb(15,8)} {q4} {vb(15,8)} {q4+tr} {vb(15,8)}
+ {q5} {vb(15,8)} {q5+tr} {vb(15,8)} {q6} {vb(15,8)} {q6+tr} {vb(0,8)} {q7} {vb(0,8)} {q7+tr} {vb(30,8)} {q8} {vb(30,8)} {q8+tr} {vb(15,8)} {q9} {vb(15,8)} {q9+tr} {vb(15,8)})
VOP4 p4s p4w pwl(0 {vb(15,16)} {q1} {vb(15,16)} {q1+tr} {vb(0,16)} {q2} {vb(0,16)} {q2+tr} {vb(30,16)} {q3} {vb(30,16)} {q3+tr} {vb(15,16)} {q4} {vb(15,16)} {q4+tr} {vb(15,16)}
+ {q5} {vb(15,16)} {q5+tr} {vb(15,16)} {q6} {vb(15,16)} {q6+tr} {vb(0,16)} {q7} {vb(0,16)} {q7+tr} {vb(30,16)} {q8} {vb(30,16)} {q8+tr} {vb(15,16)} {q9} {vb(15,16)} {q9+tr} {vb(15,16)})
RB0 b0s b0r {rsrc*rscale}
RB1 b1s b1r {rsrc*rscale}
RB2 b2s b2r {rsrc*rscale}
RB3 b3s b3r {rsrc*rscale}
RB4 b4s b4r {rsrc*rscale}
RB5 b5s b5r {rsrc*rscale}
RI0 i0s i0r {rsrc*rscale}
RI1 i1s i1r {rsrc*rscale}
RI2 i2s i2r {rsrc*rscale}
RI3 i3s i3r {rsrc*rscale}
RI4 i4s i4r {rsrc*rscale}
RI5 i5s i5r {rsrc*rscale}
RI6 i6s i6r {rsrc*rscale}
RP0 p0s p0r {rsrc*rscale}
RP1 p1s p1r {rsrc*rscale}
RP2 p2s p2r {rsrc*rscale}
RP3 p3s p3r {rsrc*rscale}
RP4 p4s p4r {rsrc*rscale}
* each bit's buffer at the size spice/adpll.sp gives it (its xcb_* lines; design review R20: each sized
* to its bit's load), so the banks switch as in the IP; benches/dco_post.py compares these sizes with
* spice/adpll.sp's and stops on a difference: a change there is made here too, and then measured
XCB0 b0r b0 vdd vss codebuf fi=2 fo=12
XCB1 b1r b1 vdd vss codebuf fi=4 fo=24
XCB2 b2r b2 vdd vss codebuf fi=8 fo=48
XCB3 b3r b3 vdd vss codebuf fi=16 fo=96
XCB4 b4r b4 vdd vss codebuf fi=32 fo=192
XCB5 b5r b5 vdd vss codebuf fi=64 fo=384
XCI0 i0r i0 vdd vss codebuf fi=1 fo=11 pu=1
XCI1 i1r i1 vdd vss codebuf fi=1 fo=11 pu=1
XCI2 i2r i2 vdd vss codebuf fi=1 fo=10 pu=1
XCI3 i3r i3 vdd vss codebuf fi=2 fo=20 pu=1
XCI4 i4r i4 vdd vss codebuf fi=2 fo=15 pu=1.2
XCI5 i5r i5 vdd vss codebuf fi=3 fo=14 pu=1.5
XCI6 i6r i6 vdd vss codebuf fi=5 fo=24 pu=1.5
XCP0 p0r p0 vdd vss codebuf fi=1 fo=11 pu=1
XCP1 p1r p1 vdd vss codebuf fi=1 fo=11 pu=1
XCP2 p2r p2 vdd vss codebuf fi=1 fo=11 pu=1
XCP3 p3r p3 vdd vss codebuf fi=1 fo=10 pu=1
XCP4 p4r p4 vdd vss codebuf fi=2 fo=20 pu=1

* ---- the DCO, on its own supply source so that its power can be read
XD b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 p0 p1 p2 p3 p4 outa outb outc vddd vss dco

* ---- OUTA: the divider and the retime flop's clock. In spice/div.sp the port IN reaches one cell only,
* the first TSPC 2/3 cell (X0: tspc23 IN m1b NS0 f1 DIV m0b); the later cells are clocked by its output.
* So the bench loads OUTA with that same cell, connected as in the divider with NS0 = 0 and its modulus
* input held inactive (divide by 2), and leaves out the other three cells, which would lengthen the run
* by half without moving the DCO (the whole divider is spice/div.sp: swap the line below to use it).
XDIV0 outa vdd vss f1 div m0b vdd vss tspc23
Cf1 f1 0 {wire*cscale}
Cdiv div 0 {wire*cscale}
Cm0b m0b 0 {wire*cscale}
* the retime flop (cell retime D CLK Q), clocked by OUTA and sampling the divider's output
XRT div outa divr vdd vss retime
Cdivr divr 0 {wire*cscale}
* ---- OUTB: the TDC's DCO input. In spice/tdc.sp the port DCO reaches one gate only, the B input of
* the line's input mux (XMR: calmux REF DCO CAL LIN); with CAL = 0 nothing beyond that mux sees OUTB.
* So the bench loads OUTB with that same calmux cell, connected as in the TDC (REF low, CAL = 0), and
* leaves out the TDC's other 574 devices, which would triple the run's time without moving the DCO.
XTDCIN vss outb vss tdc_lin vdd vss calmux
* ---- OUTC: the output buffer (cell outbuf) into the clock spine's input, 20 fF
XOB outc clkout vdd vss outbuf
Cspine clkout 0 {20f*cscale}

* 2 ps at most a step: at 3 ps the kit's devices abort the run now and then (timestep too small).
* About 15 to 20 minutes a corner (the second run, about 10 ns, a minute or two more).
.tran 1p {t0+64*tb} 0 2p
.save v(xd.na) v(xd.nb) v(xd.nc) v(outc) i(vdco) v(vdd) v(b5r) v(i6r) v(p4r)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dco_wave.txt v(xd.na) v(xd.nb) v(xd.nc) i(vdco) v(outc)
wrdata dco_codein.txt v(b5r) v(i6r) v(p4r)
* ---- design review R16: the codes where the loop sits for 6.5 and 4.0 GHz, from this sweep. Each phase's
* frequency from one period of NA inside its window (the post script measures the second run finely).
* The target at P = 15 is the target less 15 proportional steps at P = 0 (the step from phases B and C,
* scaled to the band's middle curve as f squared); the band is the one whose span holds it with the
* integral code nearest 64, the code piecewise linear through I = 0, 64 and 127 (phases A, D, B).
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let tbc = tac + 3 * tpc
let b65 = -1
let i65 = 64
let d65 = 1000
let b40 = -1
let i40 = 64
let d40 = 1000
let b = 0
while b < 64
  let s = t0c + b * tbc
  let w1 = s + 0.45n
  let w2 = s + tac
  let x1 = 0
  let x2 = 0
  meas tran x1 when v(xd.na)=$&vh rise=1 td=$&w1
  meas tran x2 when v(xd.na)=$&vh rise=2 td=$&w1
  let fa = 0
  if (x1 > 0) & (x2 > x1) & (x2 <= w2)
    let fa = 1 / (x2 - x1)
  end
  let w1 = s + tac + 0.3n
  let w2 = s + tac + tpc
  let x1 = 0
  let x2 = 0
  meas tran x1 when v(xd.na)=$&vh rise=1 td=$&w1
  meas tran x2 when v(xd.na)=$&vh rise=2 td=$&w1
  let fb = 0
  if (x1 > 0) & (x2 > x1) & (x2 <= w2)
    let fb = 1 / (x2 - x1)
  end
  let w1 = s + tac + tpc + 0.3n
  let w2 = s + tac + 2 * tpc
  let x1 = 0
  let x2 = 0
  meas tran x1 when v(xd.na)=$&vh rise=1 td=$&w1
  meas tran x2 when v(xd.na)=$&vh rise=2 td=$&w1
  let fc = 0
  if (x1 > 0) & (x2 > x1) & (x2 <= w2)
    let fc = 1 / (x2 - x1)
  end
  let w1 = s + tac + 2 * tpc + 0.3n
  let w2 = s + tbc
  let x1 = 0
  let x2 = 0
  meas tran x1 when v(xd.na)=$&vh rise=1 td=$&w1
  meas tran x2 when v(xd.na)=$&vh rise=2 td=$&w1
  let fd = 0
  if (x1 > 0) & (x2 > x1) & (x2 <= w2)
    let fd = 1 / (x2 - x1)
  end
  if (fa > 0) & (fb > fa) & (fc > 0) & (fd > fa) & (fb > fd)
    let kpb = (fc - fb) / 30 * (fd / fb) * (fd / fb)
    let ft = 6.5e9 - 15 * kpb
    if (fa <= ft) & (ft <= fb)
      let ic = 64 + 63 * (ft - fd) / (fb - fd)
      if ft <= fd
        let ic = 64 * (ft - fa) / (fd - fa)
      end
      if abs(ic - 64) < d65
        let d65 = abs(ic - 64)
        let b65 = b
        let i65 = ic
      end
    end
    let ft = 4.0e9 - 15 * kpb
    if (fa <= ft) & (ft <= fb)
      let ic = 64 + 63 * (ft - fd) / (fb - fd)
      if ft <= fd
        let ic = 64 * (ft - fa) / (fd - fa)
      end
      if abs(ic - 64) < d40
        let d40 = abs(ic - 64)
        let b40 = b
        let i40 = ic
      end
    end
  end
  let b = b + 1
end
* the codes (integral code rounded, kept 8 codes inside the bank); without a band for a target, its
* phases run at band 63 or 0 and the post script prints no step for it
let ob65 = b65
if b65 < 0
  let ob65 = 63
end
let ob40 = b40
if b40 < 0
  let ob40 = 0
end
let oi65 = floor(i65 + 0.5)
let oi40 = floor(i40 + 0.5)
if oi65 < 8
  let oi65 = 8
end
if oi65 > 119
  let oi65 = 119
end
if oi40 < 8
  let oi40 = 8
end
if oi40 > 119
  let oi40 = 119
end
echo "op65_found = $&b65"
echo "op65_band_run = $&ob65"
echo "op65_i_run = $&oi65"
echo "op65_i_sweep = $&i65"
echo "op40_found = $&b40"
echo "op40_band_run = $&ob40"
echo "op40_i_run = $&oi40"
echo "op40_i_sweep = $&i40"
let tstop2 = qendc
alterparam opm=1
alterparam ob65=$&ob65
alterparam oi65=$&oi65
alterparam ob40=$&ob40
alterparam oi40=$&oi40
set tstop2s = "$&tstop2"
reset
save v(xd.na) v(xd.nb) v(xd.nc)
tran 1p $tstop2s 0 2p
wrdata dco_op.txt v(xd.na) v(xd.nb) v(xd.nc)
.endc
.end
