* Bench "clkgate": the output clock gate (design review R27) on the transistor DCO, across enable changes.
*  - the transistor DCO (spice/dco.sp), its three taps loaded by their next stages, OUTC into the gate
*    (cell clkgate, on its own supply for its power), the gate into the output buffer (cell outbuf) and the
*    clock spine's input, 20 fF;
*  - EN from a source through 1 kohm (a logic output's impedance, as the loop decks' code sources) into a
*    code buffer (cell codebuf, the default size of a light load), edges of 20 ps at the source;
*  - the first run (opm = 0): the band steps through the odd bands (I = 64, P = 15, EN low), and the control
*    section finds the codes for 6.5 GHz and for 7.7 GHz (the top: band 32 at ff reads 7.62 to 7.72 GHz
*    before lock, design review R27; where the corner's DCO can't reach 7.7 GHz the codes clip to band 63,
*    I 127, its top), as the div bench finds its operating codes;
*  - the second run (opm = 1): the 6.5 GHz codes until tq, then the top codes. EN toggles ntg1 = 32 times
*    (16 rising, 16 falling) at 6.5 GHz and ntg2 = 32 times at the top, every (mcyc + 0.618) nominal DCO
*    periods: the golden-ratio fraction spreads successive toggles over the DCO's cycle whatever the DCO's
*    exact period (its codes reach their target only to about 1 %), where a step of T/16 would drift;
*    benches/clkgate_post.py measures each toggle's phase against the DCO's edge at OUTC and prints the
*    largest gap between neighbouring phases of each sense.
* benches/clkgate_post.py reads the second run's waves (clkgate_waves.txt) and prints the figures.
.include spice/dco.sp

.param opm=0 ob65=47 oi65=64 obtp=32 oitp=64
* sweep: start, band step, settling before the frequency is read (as the div bench)
.param ts=0.8n tw=1n tsw=0.42n trc=20p
* second run: the top codes from tq; EN's toggles from te1 (6.5 GHz) and te2 (the top)
.param mcyc=5 ntg1=32 ntg2=32 tre=20p
.param tint1={(mcyc+0.618)/6.5e9} tint2={(mcyc+0.618)/7.7e9}
.param te1=1.0n tq={te1+ntg1*tint1+0.4n} te2={tq+0.6n} tstop2={te2+ntg2*tint2+0.5n}
.csparam tsc={ts}
.csparam twc={tw}
.csparam tswc={tsw}
.csparam vddc={vdd}
.csparam tstop2c={tstop2}

* ---- EN: toggles k = 1 .. ntg at te + (k - 1) tint, rising on odd k; 20 ps linear edges at the source
* (na, nb: toggles passed in each part; ra, rb: the last toggle's edge, 0 to 1; oa, ob: 1 after a rising
* toggle; ea, eb: EN's level from each part)
.func na(t) {min(max(floor((t - te1) / tint1) + 1, 0), ntg1)}
.func ra(t) {min(max((t - te1 - (na(t) - 1) * tint1) / tre, 0), 1)}
.func oa(t) {na(t) - 2 * floor(na(t) / 2)}
.func ea(t) {(na(t) > 0.5) * (oa(t) * ra(t) + (1 - oa(t)) * (1 - ra(t)))}
.func nb(t) {min(max(floor((t - te2) / tint2) + 1, 0), ntg2)}
.func rb(t) {min(max((t - te2 - (nb(t) - 1) * tint2) / tre, 0), 1)}
.func ob(t) {nb(t) - 2 * floor(nb(t) / 2)}
.func eb(t) {(nb(t) > 0.5) * (ob(t) * rb(t) + (1 - ob(t)) * (1 - rb(t)))}
Ben ens 0 v = {vdd*opm} * (ea(time) + eb(time))
Ren ens eng {1k*rscale}
Cen eng 0 {wire*cscale}
XKE eng en vdd 0 codebuf
Cenw en 0 {wire*cscale}

Vdd vdd 0 {vdd}
* the gate's and the output buffer's own supplies, for their power
Vddg vddg 0 {vdd}
Vddo vddo 0 {vdd}

* ---- the DCO's codes (as the div bench): the sweep's odd bands at I = 64, P = 15 (weight 1 - opm), then
* the second run's codes (weight opm): ob65, oi65 until tq, obtp, oitp after
.func bt(c, d) {floor(c/d) - 2*floor(c/(2*d))}
.func vsw(c, d) {vdd*(1-opm)*bt(c, d)}
.func vop(c, d) {vdd*opm*bt(c, d)}
VKB0 kb0w 0 {vdd*(1-opm)}
VKB1 kb1w 0 pulse(0 {vdd*(1-opm)} {ts+1*tw} {trc} {trc} {1*tw-trc} {2*tw})
VKB2 kb2w 0 pulse(0 {vdd*(1-opm)} {ts+2*tw} {trc} {trc} {2*tw-trc} {4*tw})
VKB3 kb3w 0 pulse(0 {vdd*(1-opm)} {ts+4*tw} {trc} {trc} {4*tw-trc} {8*tw})
VKB4 kb4w 0 pulse(0 {vdd*(1-opm)} {ts+8*tw} {trc} {trc} {8*tw-trc} {16*tw})
VKB5 kb5w 0 pulse(0 {vdd*(1-opm)} {ts+16*tw} {trc} {trc} {16*tw-trc} {32*tw})
VOB0 kb0s kb0w pwl(0 {vop(ob65,1)} {tq} {vop(ob65,1)} {tq+trc} {vop(obtp,1)})
VOB1 kb1s kb1w pwl(0 {vop(ob65,2)} {tq} {vop(ob65,2)} {tq+trc} {vop(obtp,2)})
VOB2 kb2s kb2w pwl(0 {vop(ob65,4)} {tq} {vop(ob65,4)} {tq+trc} {vop(obtp,4)})
VOB3 kb3s kb3w pwl(0 {vop(ob65,8)} {tq} {vop(ob65,8)} {tq+trc} {vop(obtp,8)})
VOB4 kb4s kb4w pwl(0 {vop(ob65,16)} {tq} {vop(ob65,16)} {tq+trc} {vop(obtp,16)})
VOB5 kb5s kb5w pwl(0 {vop(ob65,32)} {tq} {vop(ob65,32)} {tq+trc} {vop(obtp,32)})
VOI0 ki0s 0 pwl(0 {vsw(64,1)+vop(oi65,1)} {tq} {vsw(64,1)+vop(oi65,1)} {tq+trc} {vsw(64,1)+vop(oitp,1)})
VOI1 ki1s 0 pwl(0 {vsw(64,2)+vop(oi65,2)} {tq} {vsw(64,2)+vop(oi65,2)} {tq+trc} {vsw(64,2)+vop(oitp,2)})
VOI2 ki2s 0 pwl(0 {vsw(64,4)+vop(oi65,4)} {tq} {vsw(64,4)+vop(oi65,4)} {tq+trc} {vsw(64,4)+vop(oitp,4)})
VOI3 ki3s 0 pwl(0 {vsw(64,8)+vop(oi65,8)} {tq} {vsw(64,8)+vop(oi65,8)} {tq+trc} {vsw(64,8)+vop(oitp,8)})
VOI4 ki4s 0 pwl(0 {vsw(64,16)+vop(oi65,16)} {tq} {vsw(64,16)+vop(oi65,16)} {tq+trc} {vsw(64,16)+vop(oitp,16)})
VOI5 ki5s 0 pwl(0 {vsw(64,32)+vop(oi65,32)} {tq} {vsw(64,32)+vop(oi65,32)} {tq+trc} {vsw(64,32)+vop(oitp,32)})
VOI6 ki6s 0 pwl(0 {vsw(64,64)+vop(oi65,64)} {tq} {vsw(64,64)+vop(oi65,64)} {tq+trc} {vsw(64,64)+vop(oitp,64)})
* P = 15 (01111) throughout
VOP0 kp0s 0 {vdd}
VOP1 kp1s 0 {vdd}
VOP2 kp2s 0 {vdd}
VOP3 kp3s 0 {vdd}
VOP4 kp4s 0 0
* each code bit from its source through 100 ohm into the bank (as the div bench: static codes but for the
* band steps, each read well after the step; code buffers here would only lengthen the run)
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
XDCO kb0 kb1 kb2 kb3 kb4 kb5 ki0 ki1 ki2 ki3 ki4 ki5 ki6 kp0 kp1 kp2 kp3 kp4 dcoa dcob dcoc vdd 0 dco
* the ring starts from a set state (NB high, NA and NC low), not from its metastable point
.ic v(xdco.nb)={vdd}
* OUTA and OUTB: their next stages' input gates, as the div bench loads them (OUTA: the divider's first
* cell's clock gates and the retime flop's clock inverter as one gate of 10 pmos and 14 nmos fins; OUTB:
* the TDC's line-input mux, 4 + 4 fins), each load gate's output carrying 1 fF
Nkap kal dcoa vdd vdd pmos_lvt l=20n nfin=10
Nkan kal dcoa 0 0 nmos_lvt l=20n nfin=14
Ckal kal 0 {1f*cscale}
Nkbp kbl dcob vdd vdd pmos_lvt l=20n nfin=4
Nkbn kbl dcob 0 0 nmos_lvt l=20n nfin=4
Ckbl kbl 0 {1f*cscale}
* OUTC: the clock gate, then the output buffer into the clock spine's input
XG dcoc en dcog vddg 0 clkgate
XO dcog clkout vddo 0 outbuf
Cout clkout 0 {20f*cscale}

.options method=trap
.tran 1p {32*tw+ts+0.2n} 0 2p uic
.control
run
* ---- the codes for 6.5 and 7.7 GHz from the sweep (the div bench's method): each odd band's frequency
* from one period of the ring node NA, tsw after its step; ln f linear in the band between swept bands;
* the integral code takes the fraction at 27 codes a band step (the logic's default band step); a target
* beyond the swept bands extrapolated from the two nearest, the codes clipped to the banks (7.7 GHz at ss:
* band 63, I 127, the DCO's top)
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
  let k = k + 1
end
let bs = vector(2) * 0
let tg = vector(2)
let tg[0] = 6.5e9
let tg[1] = 7.7e9
let j = 0
while j < 2
  let ft = tg[j]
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
let obtp = floor(bs[1] + 0.5)
let ob65 = ob65 * (ob65 ge 0) * (ob65 le 63) + 63 * (ob65 gt 63)
let obtp = obtp * (obtp ge 0) * (obtp le 63) + 63 * (obtp gt 63)
let oi65 = floor(64 + 27 * (bs[0] - ob65) + 0.5)
let oitp = floor(64 + 27 * (bs[1] - obtp) + 0.5)
let oi65 = oi65 * (oi65 ge 0) * (oi65 le 127) + 127 * (oi65 gt 127)
let oitp = oitp * (oitp ge 0) * (oitp le 127) + 127 * (oitp gt 127)
echo "op65_band = $&ob65"
echo "op65_i = $&oi65"
echo "optop_band = $&obtp"
echo "optop_i = $&oitp"
* ---- the second run: the codes, EN toggling
alterparam opm=1
alterparam ob65=$&ob65
alterparam oi65=$&oi65
alterparam obtp=$&obtp
alterparam oitp=$&oitp
set tstops = "$&tstop2c"
reset
tran 1p $tstops 0 2p uic
wrdata clkgate_waves.txt v(dcoc) v(en) v(dcog) v(clkout) i(vddg) v(xg.q2) v(xg.enb)
.endc
.end
