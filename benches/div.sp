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
*  - on a supply of its own, a two-cell chain (N = 5: first cell P = 1) clocked by a chirp from 6 to
*    25 GHz: the first cell's highest working frequency;
*  - the clock gate and output buffer on the transistor DCO (design review R22; the gate of R27, enabled,
*    since CLKOUT's real path runs through it): in this transient the DCO's band steps
*    through the odd bands (I = 64, P = 15), the control section finds the 6.5 and 4.0 GHz operating
*    codes from the band frequencies, and a second transient of 4.4 ns plays those codes for the duty
*    at CLKOUT (see "output buffer on the DCO" below).
* benches/div_post.py reads div_waves.txt and div_duty.txt and prints the figures.

.param fclk=6.5e9 tper={1/fclk} tre=15p
* en = 0 holds the clock, data, reference and chirp sources at rest: the second run (the output buffer
* on the DCO) needs only the DCO, and the divider's side switching beside it only costs time steps
.param en=1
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
Vddg vddg 0 {vdd}
Vddf vddf 0 {vdd}

* ---- DCO stand-in: pulse source, 100 ohm, a bench inverter into a ring-node stand-in (3-fin inverter
* with 4 fF, edges as slow as the ring's), then tap buffers like the DCO's (4 then 12 fins) give OUTA
* (divider and retime) and OUTC (output buffer)
Vclk clks 0 pulse(0 {vdd*en} 0 {tre} {tre} {tper/2-tre} {tper})
Rclk clks clkg {100*rscale}
Xc1 clkg c1 vdd vss binv nf=3
Cc1 c1 0 {wire*cscale}
Xc3 c1 ring vdd vss binv nf=3
Cring ring 0 {4f*cscale}
Xta1 ring outab vdd vss binv nf=4
Xta2 outab outa vdd vss binv nf=12
Xtc1 ring outcb vdd vss binv nf=4
Xtc2 outcb outc vdd vss binv nf=12
* OUTC of the stand-in keeps an output buffer into 20 fF as its load, so that the ring stand-in, hence
* OUTA, sees the same three taps as before (the clock gate's input inverter is as large, 2 + 2 fins);
* nothing is measured there (the output's figures come from the transistor DCO, below)
XOS outc clkouts vdd vss outbuf
Couts clkouts 0 {20f*cscale}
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
Bda das 0 v = {vdd*en} * (lvl(time) + (1 - 2 * lvl(time)) * rmp(time))
Bdb dbs 0 v = {vdd*en} * (1 - lvl(time) - (1 - 2 * lvl(time)) * rmp(time))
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
Vref refs 0 pulse(0 {vdd*en} 1n 100p 100p 1.9n 4n)
Rref refs refin {200*rscale}
Crefin refin 0 {wire*cscale}
XB refin ref refb vddb vss refbuf
Xrl ref refl vdd vss binv nf=4
Crefl ref 0 {2f*cscale}
Crl refl 0 {wire*cscale}

* ---- output buffer on the DCO (design review R22): the transistor DCO (spice/dco.sp) with its three taps
* loaded by their next stages, OUTC through the enabled clock gate into the output buffer (each on its own
* supply, for its power) into the clock spine's input, 20 fF. This run (opm = 0): the band starts at 1 and steps through the odd bands 3, 5 .. 63,
* one each tw from ts, with I = 64 and P = 15 (the proportional bank's centre, where the loop sits); the
* control section reads each band's frequency after a settling time and finds the operating codes for
* 6.5 and 4.0 GHz. The second run (opm = 1) plays the 6.5 GHz codes from the start and the 4.0 GHz codes
* from tq; div_post.py measures frequency and duty in the last whole periods before each code change.
.include spice/dco.sp
.param opm=0 ob65=47 oi65=64 ob40=29 oi40=64
.param ts=0.8n tw=1n tsw=0.42n tq=2.2n tq2=4.4n trc=20p
.csparam tsc={ts}
.csparam vddc={vdd}
.csparam twc={tw}
.csparam tswc={tsw}
.csparam tq2c={tq2}
* bit D (1, 2, 4 ..) of code C; the level of a code source in the sweep (weight 1 - opm) and in the
* second run (weight opm): code C1 until tq, C2 after
.func bt(c, d) {floor(c/d) - 2*floor(c/(2*d))}
.func vsw(c, d) {vdd*(1-opm)*bt(c, d)}
.func vop(c, d) {vdd*opm*bt(c, d)}
* band bits: bit 0 high through the sweep (odd bands), bit k (k >= 1) bit k-1 of the sweep's step count
VKB0 kb0w 0 {vdd*(1-opm)}
VKB1 kb1w 0 pulse(0 {vdd*(1-opm)} {ts+1*tw} {trc} {trc} {1*tw-trc} {2*tw})
VKB2 kb2w 0 pulse(0 {vdd*(1-opm)} {ts+2*tw} {trc} {trc} {2*tw-trc} {4*tw})
VKB3 kb3w 0 pulse(0 {vdd*(1-opm)} {ts+4*tw} {trc} {trc} {4*tw-trc} {8*tw})
VKB4 kb4w 0 pulse(0 {vdd*(1-opm)} {ts+8*tw} {trc} {trc} {8*tw-trc} {16*tw})
VKB5 kb5w 0 pulse(0 {vdd*(1-opm)} {ts+16*tw} {trc} {trc} {16*tw-trc} {32*tw})
* the second run's band, in series: ob65 until tq, then ob40
VOB0 kb0s kb0w pwl(0 {vop(ob65,1)} {tq} {vop(ob65,1)} {tq+trc} {vop(ob40,1)})
VOB1 kb1s kb1w pwl(0 {vop(ob65,2)} {tq} {vop(ob65,2)} {tq+trc} {vop(ob40,2)})
VOB2 kb2s kb2w pwl(0 {vop(ob65,4)} {tq} {vop(ob65,4)} {tq+trc} {vop(ob40,4)})
VOB3 kb3s kb3w pwl(0 {vop(ob65,8)} {tq} {vop(ob65,8)} {tq+trc} {vop(ob40,8)})
VOB4 kb4s kb4w pwl(0 {vop(ob65,16)} {tq} {vop(ob65,16)} {tq+trc} {vop(ob40,16)})
VOB5 kb5s kb5w pwl(0 {vop(ob65,32)} {tq} {vop(ob65,32)} {tq+trc} {vop(ob40,32)})
* integral bits: 64 in the sweep; oi65 then oi40 in the second run
VOI0 ki0s 0 pwl(0 {vsw(64,1)+vop(oi65,1)} {tq} {vsw(64,1)+vop(oi65,1)} {tq+trc} {vsw(64,1)+vop(oi40,1)})
VOI1 ki1s 0 pwl(0 {vsw(64,2)+vop(oi65,2)} {tq} {vsw(64,2)+vop(oi65,2)} {tq+trc} {vsw(64,2)+vop(oi40,2)})
VOI2 ki2s 0 pwl(0 {vsw(64,4)+vop(oi65,4)} {tq} {vsw(64,4)+vop(oi65,4)} {tq+trc} {vsw(64,4)+vop(oi40,4)})
VOI3 ki3s 0 pwl(0 {vsw(64,8)+vop(oi65,8)} {tq} {vsw(64,8)+vop(oi65,8)} {tq+trc} {vsw(64,8)+vop(oi40,8)})
VOI4 ki4s 0 pwl(0 {vsw(64,16)+vop(oi65,16)} {tq} {vsw(64,16)+vop(oi65,16)} {tq+trc} {vsw(64,16)+vop(oi40,16)})
VOI5 ki5s 0 pwl(0 {vsw(64,32)+vop(oi65,32)} {tq} {vsw(64,32)+vop(oi65,32)} {tq+trc} {vsw(64,32)+vop(oi40,32)})
VOI6 ki6s 0 pwl(0 {vsw(64,64)+vop(oi65,64)} {tq} {vsw(64,64)+vop(oi65,64)} {tq+trc} {vsw(64,64)+vop(oi40,64)})
* proportional bits: 15 (01111) in both runs
VOP0 kp0s 0 {vdd}
VOP1 kp1s 0 {vdd}
VOP2 kp2s 0 {vdd}
VOP3 kp3s 0 {vdd}
VOP4 kp4s 0 0
* each code bit from its source through 100 ohm straight into the bank (no code buffer: the codes are
* static but for the sweep's band steps, each read 0.42 ns after the step; a bank bit's gates, at most
* about 0.2 pF, take some 20 ps through 100 ohm, and 18 code buffers would lengthen the run by a fifth)
RKB0 kb0s kb0 {100*rscale}
RKB1 kb1s kb1 {100*rscale}
RKB2 kb2s kb2 {100*rscale}
RKB3 kb3s kb3 {100*rscale}
RKB4 kb4s kb4 {100*rscale}
RKB5 kb5s kb5 {100*rscale}
RKI0 ki0s ki0 {100*rscale}
RKI1 ki1s ki1 {100*rscale}
RKI2 ki2s ki2 {100*rscale}
RKI3 ki3s ki3 {100*rscale}
RKI4 ki4s ki4 {100*rscale}
RKI5 ki5s ki5 {100*rscale}
RKI6 ki6s ki6 {100*rscale}
RKP0 kp0s kp0 {100*rscale}
RKP1 kp1s kp1 {100*rscale}
RKP2 kp2s kp2 {100*rscale}
RKP3 kp3s kp3 {100*rscale}
RKP4 kp4s kp4 {100*rscale}
XDCO kb0 kb1 kb2 kb3 kb4 kb5 ki0 ki1 ki2 ki3 ki4 ki5 ki6 kp0 kp1 kp2 kp3 kp4 dcoa dcob dcoc vdd vss dco
* the ring starts from a set state (NB high, NA and NC low), not from its metastable point
.ic v(xdco.nb)={vdd}
* OUTA and OUTB: their next stages' input gates (the ring nodes see only the taps' first inverters, so
* what follows a tap's output does not move OUTC's duty): OUTA the divider's first cell's clock gates
* (8 pmos and 12 nmos fins) and the retime flop's clock inverter (2 + 2), as one gate of 10 pmos and 14
* nmos fins; OUTB the TDC's line-input mux's DCO input (4 + 4 fins). Each load gate's output carries
* 1 fF, a next gate's load, so that it switches at a gate's pace: with its wire load alone (0.12 fF at
* ff) it made a node of sub-picosecond time constant that stopped the run at ff (timestep too small).
Nkap kal dcoa vdd vdd pmos_lvt l=20n nfin=10
Nkan kal dcoa vss vss nmos_lvt l=20n nfin=14
Ckal kal 0 {1f*cscale}
Xkb dcob kbl vdd vss binv nf=4
Ckbl kbl 0 {1f*cscale}
* OUTC: the clock gate (on a supply of its own), enabled through its code buffer from a source through
* 1 kohm (a logic output) that rises with the run, then the output buffer into the clock spine's input
Voe oes 0 pwl(0 0 100p {vdd})
Roe oes oeg {1k*rscale}
Coeg oeg 0 {wire*cscale}
XKOE oeg oe vdd vss codebuf
Coe oe 0 {wire*cscale}
XG dcoc oe dcog vddg vss clkgate
XO dcog clkout vddo vss outbuf
Cout clkout 0 {20f*cscale}

* ---- first-cell speed: a two-cell chain (N = 5) on its own supply, clocked by a 6 to 25 GHz chirp
* (sine source, 100 ohm, two bench inverters)
Bch chs 0 v = {en*vdd/2} * (1 + sin(6.283185307 * (fc0 * time + 0.5 * (fc1 - fc0) / tstop * time * time)))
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
wrdata div_waves.txt v(outa) v(div) v(divr) v(dxa) v(qxa) v(dxb) v(qxb) v(ref) v(refb) v(fin) v(fq0) i(vddd) i(vddr) i(vddb) v(ns1)
* ---- the DCO's operating codes for 6.5 and 4.0 GHz (output buffer on the DCO). Each swept band's
* frequency from one period of the ring node NA, tsw after the band step; ln f is taken as linear in the
* band between swept bands (the band steps are nearly equal in ratio), which gives the fractional band
* where the target sits at I = 64, P = 15; the band is the nearest whole one, and the integral code
* takes the rest at KB_I = 27 integral codes a band step (the logic's default band step, register
* GAIN_K). A target outside the swept bands is extrapolated from the two nearest, and the codes clipped
* to the banks; div_post.py then measures the frequency reached and fails the figures if it is more
* than 2 % off.
let vh = 0.5 * vddc
let fb = vector(32) * 0
let k = 0
while k < 32
  let w1 = tsc + k * twc + tswc
  let w2 = tsc + (k + 1) * twc
  let sweep_t1 = 0
  let sweep_t2 = 0
  meas tran sweep_t1 when v(xdco.na)=$&vh rise=1 td=$&w1
  meas tran sweep_t2 when v(xdco.na)=$&vh rise=2 td=$&w1
  if (sweep_t1 > w1) & (sweep_t2 > sweep_t1) & (sweep_t2 <= w2)
    let fb[k] = 1 / (sweep_t2 - sweep_t1)
  end
  let bb = 2 * k + 1
  let fk = fb[k]
  echo "band sweep: band $&bb, $&fk Hz"
  let k = k + 1
end
let bs = vector(2) * 0
let tg = vector(2)
let tg[0] = 6.5e9
let tg[1] = 4.0e9
let j = 0
while j < 2
  let ft = tg[j]
  * the swept bands next to the target: kl the last one under it, kh the first one at or over it; at
  * the range's ends the two nearest measured bands (kq: the one after kh; kpp: the one before kp)
  let kl = -1
  let kh = -1
  let kp = -1
  let kpp = -1
  let kq = -1
  let k = 0
  while k < 32
    if fb[k] > 0
      if (kh >= 0) & (kq < 0)
        let kq = k
      end
      if (kh < 0) & (fb[k] >= ft)
        let kh = k
        let kl = kp
      end
      if kh < 0
        let kpp = kp
        let kp = k
      end
    end
    let k = k + 1
  end
  if kh < 0
    let kh = kp
    let kl = kpp
  end
  if kl < 0
    let kl = kh
    let kh = kq
  end
  if (kl < 0) | (kh < 0)
    echo "op_search_failed = 1"
    let kl = 0
    let kh = 1
    let fb[0] = 1
    let fb[1] = 2
  end
  let bs[j] = 2 * kl + 1 + 2 * (kh - kl) * ln(ft / fb[kl]) / ln(fb[kh] / fb[kl])
  let j = j + 1
end
let ob65 = floor(bs[0] + 0.5)
let ob40 = floor(bs[1] + 0.5)
let ob65 = ob65 * (ob65 ge 0) * (ob65 le 63) + 63 * (ob65 gt 63)
let ob40 = ob40 * (ob40 ge 0) * (ob40 le 63) + 63 * (ob40 gt 63)
let oi65 = floor(64 + 27 * (bs[0] - ob65) + 0.5)
let oi40 = floor(64 + 27 * (bs[1] - ob40) + 0.5)
let oi65 = oi65 * (oi65 ge 0) * (oi65 le 127) + 127 * (oi65 gt 127)
let oi40 = oi40 * (oi40 ge 0) * (oi40 le 127) + 127 * (oi40 gt 127)
let bs65 = bs[0]
let bs40 = bs[1]
echo "op65_band_frac = $&bs65"
echo "op65_band = $&ob65"
echo "op65_i = $&oi65"
echo "op40_band_frac = $&bs40"
echo "op40_band = $&ob40"
echo "op40_i = $&oi40"
* ---- the second run: the operating codes, 6.5 GHz then 4.0 GHz
alterparam opm=1
alterparam en=0
alterparam ob65=$&ob65
alterparam oi65=$&oi65
alterparam ob40=$&ob40
alterparam oi40=$&oi40
set tq2s = "$&tq2c"
reset
tran 1p $tq2s 0 2p uic
wrdata div_duty.txt v(xdco.na) v(dcoc) v(clkout) i(vddo)
.endc
.end
