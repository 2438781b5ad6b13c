* Bench "dco": the transistor DCO with its real next stages, every band and the bank ends in one transient.
* Every code bit comes from a source through 1 kohm into a code buffer (codebuf), as in the loop.
* The band code counts 0..63, one band each tb; inside a band four phases:
*   A (ta after the band step): I = 0,   P = 0    (the band's low end; band 0 gives f_min)
*   B (tp):                     I = 127, P = 0    (the band's high end at P = 0: the integral span)
*   C (tp):                     I = 127, P = 30   (band 63 gives f_max; C - B is the proportional span)
*   D (tp):                     I = 64,  P = 0    (the middle curve of the tuning plot)
* The three ring nodes and the DCO's supply current are written at every step; benches/dco_post.py
* measures each phase's frequency after a settling time from the nodes' rising crossings (identical
* stages: the three nodes rise a third of a period apart, so even the slowest bands at ss give several
* edges in a phase) and prints the figures.
* Loads: OUTA -> divider's first cell (spice/div.sp) and the retime flop's clock; OUTB -> TDC (spice/tdc.sp)
* DCO input with CAL = 0; OUTC -> output buffer (cell outbuf) into 20 fF.
.include spice/dco.sp

.param t0=5n ta=1.2n tp=0.9n tr=20p rsrc=1k
.param tb={ta+3*tp}

* the supplies ramp up in 100 ps from zero (the divider's dynamic flops have no DC operating point
* with the ring at its metastable point); the codes start counting at t0, and until then every bank
* sits at its slowest code (the ring leaves its metastable start by 3 ns at ss), so the slowest
* frequency is read over the last nanosecond before t0 and band 0's first phase
Vdco vddd 0 pwl(0 0 100p {vdd})
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* ---- code sources -> 1 kohm -> codebuf (the bench's copy of the logic-to-analog interface)
* band bits: a binary counter, one count each tb
VB0 b0s 0 pulse(0 {vdd} {t0+1*tb} {tr} {tr} {1*tb-tr} {2*tb})
VB1 b1s 0 pulse(0 {vdd} {t0+2*tb} {tr} {tr} {2*tb-tr} {4*tb})
VB2 b2s 0 pulse(0 {vdd} {t0+4*tb} {tr} {tr} {4*tb-tr} {8*tb})
VB3 b3s 0 pulse(0 {vdd} {t0+8*tb} {tr} {tr} {8*tb-tr} {16*tb})
VB4 b4s 0 pulse(0 {vdd} {t0+16*tb} {tr} {tr} {16*tb-tr} {32*tb})
VB5 b5s 0 pulse(0 {vdd} {t0+32*tb} {tr} {tr} {32*tb-tr} {64*tb})
* integral bits 0..5: high in phases B and C; bit 6: high in B, C and D
VI0 i0s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI1 i1s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI2 i2s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI3 i3s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI4 i4s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI5 i5s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {2*tp-tr} {tb})
VI6 i6s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {3*tp-tr} {tb})
* proportional bits: P = 30 (11110) in phase C, else 0
VP0 p0s 0 0
VP1 p1s 0 pulse(0 {vdd} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
VP2 p2s 0 pulse(0 {vdd} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
VP3 p3s 0 pulse(0 {vdd} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
VP4 p4s 0 pulse(0 {vdd} {t0+ta+tp} {tr} {tr} {tp-tr} {tb})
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
XCB0 b0r b0 vdd vss codebuf
XCB1 b1r b1 vdd vss codebuf
XCB2 b2r b2 vdd vss codebuf
XCB3 b3r b3 vdd vss codebuf
XCB4 b4r b4 vdd vss codebuf
XCB5 b5r b5 vdd vss codebuf
XCI0 i0r i0 vdd vss codebuf
XCI1 i1r i1 vdd vss codebuf
XCI2 i2r i2 vdd vss codebuf
XCI3 i3r i3 vdd vss codebuf
XCI4 i4r i4 vdd vss codebuf
XCI5 i5r i5 vdd vss codebuf
XCI6 i6r i6 vdd vss codebuf
XCP0 p0r p0 vdd vss codebuf
XCP1 p1r p1 vdd vss codebuf
XCP2 p2r p2 vdd vss codebuf
XCP3 p3r p3 vdd vss codebuf
XCP4 p4r p4 vdd vss codebuf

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
* About 15 to 20 minutes a corner.
.tran 1p {t0+64*tb} 0 2p
.save v(xd.na) v(xd.nb) v(xd.nc) v(outc) i(vdco)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dco_wave.txt v(xd.na) v(xd.nb) v(xd.nc) i(vdco) v(outc)
.endc
.end
