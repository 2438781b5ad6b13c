* Bench "tdc": REF-to-DIVR time ramped through the whole line, up and back, one REF/DIVR edge pair a
* cycle of 0.6 to 0.95 ns (1 to 1.6 GHz: each cycle is as short as the line's reset allows).
* A transistor run costs about 8 s a nanosecond here, so the ramp is placed from a first short run:
*  phase 1: one REF edge, DIVR after the line's end; the taps' crossings of VM give the line's first
*           threshold (base, less the DIVR-to-flop clock delay) and its mean step (lsb); the block's
*           supply charge over that cycle gives its power at 250 MHz;
*  phase 2: the ramp, in units of that step: coarse (0.9 LSB) from 3 LSB before the line to past its
*           end, fine (0.25 LSB) over thresholds 13 to 18, which hold bins 14 to 18 around lock (code
*           16); the down ramp retraces the same points offset by half a step, so both ramps together
*           place each threshold within half a step and their difference is the hysteresis.
* Q is sampled at the end of each cycle (linearize), with the cycle's REF-to-DIVR time (probe dl, in
* ps); benches/tdc_post.py turns them into thresholds, bins, step, range, DNL and hysteresis.
* Sources: REF and DIVR each from a 20 ps edge through 1 kohm and 2 fF (a source's output) into a
* transistor inverter of the bench (REF: 4 fins, a reference buffer; DIVR: 2 fins, a small flop's
* output); DCO and CAL held low through 1-fin inverters; each Q carries a wire load.
* Starts with uic: the sense-amp latches have no unique operating point (ff fails its op); the first
* nanosecond settles them.
* Maximum time step 2 ps, the house's. At ff the ramp stopped on a too-small time step ("trouble with
* node refg") at 1.1 to 63.4 ns in different runs, whatever the REF source (pulse or B source, 100 ohm
* or 1 kohm), the step (3, 2, 1 ps), xmu 0.4, gmin 1e-10, abstol 1e-10 or a 10 Gohm shunt on every node;
* with reltol 2e-3 (and the shunt: 70 pA at 0.7 V, below the devices' leakage) it ran through.
.options reltol=2e-3 rshunt=1e10
.include spice/tdc.sp

* phase-1 values (rewritten by alterparam for phase 2)
.param t0=1n tc=1.4n toff=200p thigh=900p base=700p lsb=0
* the ramp in LSB units: coarse from ua0 by cst for na points, fine from uf0 by fst for nf points,
* coarse from uc0 by cst for nc points; then back
* (the flops decide about 40 ps after the clock's edge crosses mid-rail, with the tap still rising:
* threshold k sits near u = k - 2.6 at tt, k - 2.2 at ss; the fine part covers thresholds 13 to 18)
.param ua0=-6 cst=0.9 na=19 uf0=10.6 fst=0.25 nf=21 uc0=15.85 nc=18
.param nup={na + nf + nc}
.param tr=20p tdiv=150p

Vdd vdd 0 {vdd}
* the block's own supply, for its power
Vddt vddt 0 {vdd}
Vss vss 0 0

* ---- REF: cycle k rises at t0 + k*tc + toff, high for thigh
.func kc(t) {floor((t - t0) / tc)}
* (a B source like DIVR's: with a pulse source the ff run stopped at REF edges, time step too small,
* at 3 ps and at 2 ps maximum step, with 100 ohm and with 1 kohm and 2 fF alike)
.func xr(t) {(t - t0) - tc * kc(t) - toff}
Brefs refs 0 v = {vdd} * (1 - u(kc(time) + 1.5) * (min(max(xr(time) / tr, 0), 1) - min(max((xr(time) - thigh) / tr, 0), 1)))
Rref refs refg {1k*rscale}
Nrp ref refg vdd vdd pmos_lvt l=20n nfin=4
Nrn ref refg vss vss nmos_lvt l=20n nfin=4
Cref ref 0 {wire*cscale}
Crefg refg 0 {2f*cscale}

* ---- DIVR: rises delta(k) after REF, high for tdiv; a 2-fin inverter (a small flop's output stage)
* u(x) is the unit step; segment flags of the up ramp's point j (a, f, c) and of the down ramp
.func sf(j) {u(j - na + 0.5) - u(j - na - nf + 0.5)}
.func sc(j) {u(j - na - nf + 0.5)}
.func uu(j) {(ua0 + cst * j) * (1 - sf(j) - sc(j)) + (uf0 + fst * (j - na)) * sf(j) + (uc0 + cst * (j - na - nf)) * sc(j)}
.func hh(j) {cst / 2 * (1 - sf(j)) + fst / 2 * sf(j)}
.func md(k) {u(k - nup + 0.5)}
.func uk(k) {uu(k) * (1 - md(k)) + (uu(2 * nup - 1 - k) + hh(2 * nup - 1 - k)) * md(k)}
.func ddl(k) {base + lsb * uk(k)}
.func xd(t) {(t - t0) - tc * kc(t) - toff - ddl(kc(t))}
Bdivs divs 0 v = {vdd} * (1 - u(kc(time) + 0.5) * (min(max(xd(time) / tr, 0), 1) - min(max((xd(time) - tdiv) / tr, 0), 1)))
Rdiv divs divg {1k*rscale}
Ndp divr divg vdd vdd pmos_lvt l=20n nfin=2
Ndn divr divg vss vss nmos_lvt l=20n nfin=2
Cdivr divr 0 {wire*cscale}
Cdivg divg 0 {2f*cscale}
* probes (no load on the circuit): this cycle's REF-to-DIVR time in ps, and the cycle's number
Bdl dl 0 v = ddl(kc(time)) * 1e12
Bkk kk 0 v = kc(time)

* ---- DCO held low and CAL held at 0, each through a 1-fin bench inverter (a code buffer's output)
Rdco dcos vdd {1k*rscale}
Ncp dco dcos vdd vdd pmos_lvt l=20n nfin=1
Ncn dco dcos vss vss nmos_lvt l=20n nfin=1
Rcal cals vdd {1k*rscale}
Nkp cal cals vdd vdd pmos_lvt l=20n nfin=1
Nkn cal cals vss vss nmos_lvt l=20n nfin=1

XT ref divr dco cal q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vddt vss tdc

* ---- each Q loaded with a wire (the logic's input sits behind it)
Cq0 q0 0 {wire*cscale}
Cq1 q1 0 {wire*cscale}
Cq2 q2 0 {wire*cscale}
Cq3 q3 0 {wire*cscale}
Cq4 q4 0 {wire*cscale}
Cq5 q5 0 {wire*cscale}
Cq6 q6 0 {wire*cscale}
Cq7 q7 0 {wire*cscale}
Cq8 q8 0 {wire*cscale}
Cq9 q9 0 {wire*cscale}
Cq10 q10 0 {wire*cscale}
Cq11 q11 0 {wire*cscale}
Cq12 q12 0 {wire*cscale}
Cq13 q13 0 {wire*cscale}
Cq14 q14 0 {wire*cscale}
Cq15 q15 0 {wire*cscale}
Cq16 q16 0 {wire*cscale}
Cq17 q17 0 {wire*cscale}
Cq18 q18 0 {wire*cscale}
Cq19 q19 0 {wire*cscale}
Cq20 q20 0 {wire*cscale}
Cq21 q21 0 {wire*cscale}
Cq22 q22 0 {wire*cscale}
Cq23 q23 0 {wire*cscale}
Cq24 q24 0 {wire*cscale}
Cq25 q25 0 {wire*cscale}
Cq26 q26 0 {wire*cscale}
Cq27 q27 0 {wire*cscale}
Cq28 q28 0 {wire*cscale}
Cq29 q29 0 {wire*cscale}
Cq30 q30 0 {wire*cscale}
Cq31 q31 0 {wire*cscale}

.tran 1p 3n 0 2p uic

.control
* ---- phase 1: one REF edge at t0 + toff = 1.2 ns, DIVR 700 ps later
run
let tw = 1.19n
let vh = 0.5 * v(vdd)[0]
meas tran txref when v(ref)=$&vh rise=1 td=$&tw
meas tran txdivr when v(divr)=$&vh rise=1 td=$&tw
meas tran txck when v(xt.ck)=$&vh rise=1 td=$&tw
* power at 250 MHz: the still current just before the edge (VM's inverter, leakage), and the charge of
* one whole cycle (REF's rise and fall through the line, DIVR's pulse at the flops) from 1.15 to 3 ns
meas tran iq avg i(vddt) from=1.13n to=1.19n
meas tran qcyc integ i(vddt) from=1.15n to=3n
let pw = -v(vdd)[0] * ((qcyc - iq * 1.85n) * 250e6 + iq) * 1e6
echo "power_250mhz_uw = $&pw"
meas tran tx0 when v(xt.l1)=v(xt.vm) cross=1 td=$&tw
meas tran tx1 when v(xt.l2)=v(xt.vm) cross=1 td=$&tw
meas tran tx2 when v(xt.l3)=v(xt.vm) cross=1 td=$&tw
meas tran tx3 when v(xt.l4)=v(xt.vm) cross=1 td=$&tw
meas tran tx4 when v(xt.l5)=v(xt.vm) cross=1 td=$&tw
meas tran tx5 when v(xt.l6)=v(xt.vm) cross=1 td=$&tw
meas tran tx6 when v(xt.l7)=v(xt.vm) cross=1 td=$&tw
meas tran tx7 when v(xt.l8)=v(xt.vm) cross=1 td=$&tw
meas tran tx8 when v(xt.l9)=v(xt.vm) cross=1 td=$&tw
meas tran tx9 when v(xt.l10)=v(xt.vm) cross=1 td=$&tw
meas tran tx10 when v(xt.l11)=v(xt.vm) cross=1 td=$&tw
meas tran tx11 when v(xt.l12)=v(xt.vm) cross=1 td=$&tw
meas tran tx12 when v(xt.l13)=v(xt.vm) cross=1 td=$&tw
meas tran tx13 when v(xt.l14)=v(xt.vm) cross=1 td=$&tw
meas tran tx14 when v(xt.l15)=v(xt.vm) cross=1 td=$&tw
meas tran tx15 when v(xt.l16)=v(xt.vm) cross=1 td=$&tw
meas tran tx16 when v(xt.l17)=v(xt.vm) cross=1 td=$&tw
meas tran tx17 when v(xt.l18)=v(xt.vm) cross=1 td=$&tw
meas tran tx18 when v(xt.l19)=v(xt.vm) cross=1 td=$&tw
meas tran tx19 when v(xt.l20)=v(xt.vm) cross=1 td=$&tw
meas tran tx20 when v(xt.l21)=v(xt.vm) cross=1 td=$&tw
meas tran tx21 when v(xt.l22)=v(xt.vm) cross=1 td=$&tw
meas tran tx22 when v(xt.l23)=v(xt.vm) cross=1 td=$&tw
meas tran tx23 when v(xt.l24)=v(xt.vm) cross=1 td=$&tw
meas tran tx24 when v(xt.l25)=v(xt.vm) cross=1 td=$&tw
meas tran tx25 when v(xt.l26)=v(xt.vm) cross=1 td=$&tw
meas tran tx26 when v(xt.l27)=v(xt.vm) cross=1 td=$&tw
meas tran tx27 when v(xt.l28)=v(xt.vm) cross=1 td=$&tw
meas tran tx28 when v(xt.l29)=v(xt.vm) cross=1 td=$&tw
meas tran tx29 when v(xt.l30)=v(xt.vm) cross=1 td=$&tw
meas tran tx30 when v(xt.l31)=v(xt.vm) cross=1 td=$&tw
meas tran tx31 when v(xt.l32)=v(xt.vm) cross=1 td=$&tw
let lsbm = (tx31 - tx0) / 31
let basem = (tx0 - txref) - (txck - txdivr)
* ---- phase 2: the ramp around the measured line; cycle: DIVR's latest edge, 120 ps to decide,
* then the line's reset (33 stages and 60 ps) before the next REF edge
let dlo = basem + lsbm * (-6)
let dhi = basem + lsbm * 31.5
let toffv = 40p - dlo
if toffv lt 40p
  let toffv = 40p
end
let thighv = dhi + 120p
let tcv = toffv + thighv + 33 * lsbm + 60p
let ncyc = 2 * (19 + 21 + 18)
let tstopv = 1n + ncyc * tcv
let tstartv = 1n + tcv - 10p
let lsbps = lsbm * 1e12
let baseps = basem * 1e12
let tcps = tcv * 1e12
echo "ramp_lsb_guess_ps = $&lsbps"
echo "ramp_base_guess_ps = $&baseps"
echo "ramp_cycle_ps = $&tcps"
alterparam base=$&basem
alterparam lsb=$&lsbm
alterparam toff=$&toffv
alterparam thigh=$&thighv
alterparam tc=$&tcv
reset
save v(dl) v(kk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
tran $&tcv $&tstopv $&tstartv 2p uic
linearize
wrdata codes.txt v(dl) v(kk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
.endc
.end
