* Bench "div": the divider, its retime flop, the reference buffer and the output buffer, each fed through
* a real source impedance and loaded with its next stage. One transient of 33 ns:
*  - a 6.5 GHz clock (pulse source, 100 ohm, bench inverters into a ring-node stand-in, then tap
*    buffers like the DCO's) gives OUTA, which clocks the divider, its retime flop and two characterisation copies
*    of the retime flop, and OUTC into the output buffer;
*  - NSEL through code buffers (cell codebuf): N = 16 from the start, 22 from 9 ns, 26 from
*    20 ns; DIVR loaded like the TDC's DIVR port (3 fF) plus wire;
*  - the two retime copies see a data edge that walks across the sampling edge (one polarity each),
*    which gives the flop's own setup and hold times; the real DIV transitions, measured against the
*    same clock, give the margins;
*  - a 250 MHz reference (100 ps edges, 200 ohm) into the reference buffer, REF loaded by one gate;
*  - the output buffer into 20 fF;
*  - on a supply of its own, a two-cell chain (N = 5: first cell P = 1) clocked by a chirp from 6 to
*    25 GHz: the first cell's highest working frequency.
* benches/div_post.py reads div_waves.txt and prints the figures.

.param fclk=6.5e9 tper={1/fclk} tre=15p
.param tstop=33n
* data walk of the retime copies: one test every two clock periods from t0, the toggle offset from the
* source's falling edge walking from omin by ostep
.param t0={6/fclk} omin=-10p ostep=1.5p ntest=100 tdr=20p
* chirp of the fmax chain
.param fc0=6e9 fc1=25e9

.subckt binv A Y VDD VSS nf=2
Np Y A VDD VDD pmos_lvt l=20n nfin={nf}
Nn Y A VSS VSS nmos_lvt l=20n nfin={nf}
.ends binv

.include spice/div.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
* the blocks' own supplies, for their power
Vddd vddd 0 {vdd}
Vddr vddr 0 {vdd}
Vddb vddb 0 {vdd}
Vddo vddo 0 {vdd}
Vddf vddf 0 {vdd}

* ---- DCO stand-in: pulse source, 100 ohm, a bench inverter into a ring-node stand-in (3-fin inverter
* with 4 fF, edges as slow as the ring's), then tap buffers like the DCO's (4 then 12 fins) give OUTA
* (divider and retime) and OUTC (output buffer)
Vclk clks 0 pulse(0 {vdd} 0 {tre} {tre} {tper/2-tre} {tper})
Rclk clks clkg {100*rscale}
Xc1 clkg c1 vdd vss binv nf=3
Cc1 c1 0 {wire*cscale}
Xc3 c1 ring vdd vss binv nf=3
Cring ring 0 {4f*cscale}
Xta1 ring outab vdd vss binv nf=4
Xta2 outab outa vdd vss binv nf=12
Xtc1 ring outcb vdd vss binv nf=4
Xtc2 outcb outc vdd vss binv nf=12
Cab outab 0 {wire*cscale}
Ccb outcb 0 {wire*cscale}
Ca outa 0 {wire*cscale}
Cc outc 0 {wire*cscale}

* ---- NSEL through code buffers (cell codebuf; PWL source, 100 ohm)
* N = 16 (0000) until 9 ns, 22 (0110) until 20 ns, then 26 (1010)
Vn0 n0s 0 0
Vn1 n1s 0 pwl(0 0 9n 0 9.05n {vdd})
Vn2 n2s 0 pwl(0 0 9n 0 9.05n {vdd} 20n {vdd} 20.05n 0)
Vn3 n3s 0 pwl(0 0 20n 0 20.05n {vdd})
Rn0 n0s n0g {100*rscale}
Rn1 n1s n1g {100*rscale}
Rn2 n2s n2g {100*rscale}
Rn3 n3s n3g {100*rscale}
XK0 n0g ns0 vdd vss codebuf
XK1 n1g ns1 vdd vss codebuf
XK2 n2g ns2 vdd vss codebuf
XK3 n3g ns3 vdd vss codebuf
Cns0 ns0 0 {wire*cscale}
Cns1 ns1 0 {wire*cscale}
Cns2 ns2 0 {wire*cscale}
Cns3 ns3 0 {wire*cscale}

* ---- the divider and its retime flop
XD outa ns0 ns1 ns2 ns3 div vddd vss div
Cdiv div 0 {wire*cscale}
XR div outa divr vddr vss retime
Cdivr divr 0 {3f*cscale}

* ---- retime copies for setup and hold: data toggles in test k at the source's falling edge
* (tper/2 + 2k*tper after t0) plus an offset omin + k*ostep; the copies see opposite polarities
.func kt(t) {floor((t - t0) / (2 * tper))}
.func xt(t) {(t - t0) - 2 * tper * kt(t)}
.func rmp(t) {(t < t0 || kt(t) >= ntest) ? 0 : min(max((xt(t) - tper/2 - omin - ostep * kt(t)) / tdr, 0), 1)}
.func lvl(t) {(t < t0) ? 0 : (kt(t) >= ntest ? (ntest - 2 * floor(ntest / 2)) : (kt(t) - 2 * floor(kt(t) / 2)))}
Bda das 0 v = {vdd} * (lvl(time) + (1 - 2 * lvl(time)) * rmp(time))
Bdb dbs 0 v = {vdd} * (1 - lvl(time) - (1 - 2 * lvl(time)) * rmp(time))
Rda das dag {100*rscale}
Rdb dbs dbg {100*rscale}
Xda dag dxa vdd vss binv nf=2
Xdb dbg dxb vdd vss binv nf=2
Cdxa dxa 0 {wire*cscale}
Cdxb dxb 0 {wire*cscale}
XRA dxa outa qxa vdd vss retime
XRB dxb outa qxb vdd vss retime
Cqxa qxa 0 {3f*cscale}
Cqxb qxb 0 {3f*cscale}

* ---- reference buffer: 250 MHz, 100 ps edges, 200 ohm; REF into one gate (a TDC line input)
Vref refs 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rref refs refin {200*rscale}
Crefin refin 0 {wire*cscale}
XB refin ref refb vddb vss refbuf
Xrl ref refl vdd vss binv nf=4
Crefl ref 0 {2f*cscale}
Crl refl 0 {wire*cscale}

* ---- output buffer into the clock spine's input
XO outc clkout vddo vss outbuf
Cout clkout 0 {20f*cscale}

* ---- first-cell speed: a two-cell chain (N = 5) on its own supply, clocked by a 6 to 25 GHz chirp
* (sine source, 100 ohm, two bench inverters)
Bch chs 0 v = {vdd/2} * (1 + sin(6.283185307 * (fc0 * time + 0.5 * (fc1 - fc0) / tstop * time * time)))
Rch chs chg {100*rscale}
Xh1 chg ch1 vddf vss binv nf=3
Ch1 ch1 0 {wire*cscale}
Xh2 ch1 fin vddf vss binv nf=6
Cfin fin 0 {wire*cscale}
XF0 fin fmb vddf fa fq0 fqb0 vddf vss tspc23
XF1 fa vss vss fb fq1 fmb vddf vss tspc23
Cfa fa 0 {wire*cscale}
Cfq0 fq0 0 {wire*cscale}
Cfmb fmb 0 {wire*cscale}

.options method=trap
.tran 1p {tstop} 0 2p uic
.control
run
wrdata div_waves.txt v(outa) v(div) v(divr) v(dxa) v(qxa) v(dxb) v(qxb) v(ref) v(refb) v(outc) v(clkout) v(fin) v(fq0) i(vddd) i(vddr) i(vddb) i(vddo) v(ns1)
.endc
.end
