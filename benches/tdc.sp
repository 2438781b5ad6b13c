* Bench "tdc": REF-to-DIVR time ramped through the whole line, up and back, one REF/DIVR edge pair a
* cycle. A transistor run costs about 10 s (tt, ss) to 13 s (ff) a nanosecond here, so the ramp is placed
* from a first short run:
*  phase 1: one REF edge, DIVR after the line's end; the taps' crossings of VM give the line's first
*           threshold (base, less the DIVR-to-flop clock delay) and its mean step (lsb); the block's
*           supply charge over that cycle (one REF rise and fall, one DIVR pulse) gives its power at 250 MHz;
*  phase 2: the ramp, in units of that step: coarse (0.9 LSB) from 3.0 LSB before the line's base to
*           past its end, fine (0.25 LSB) over thresholds 13 to 18, which hold bins 14 to 18 around lock
*           (code 16); the down ramp retraces the same points offset by half a step, so both ramps
*           together place each threshold within half a step and their difference is the hysteresis.
* Phase 2's cycle is built around DIVR, which rises at the same time in every cycle: REF rises the
* point's delay before it and falls tdec after it, and the next DIVR comes after REF's falling edge has
* left the line (33 stages) and REF has been low for 60 ps or more. A cycle is 0.55 ns at tt, 0.70 at
* ss, 0.46 at ff, whatever the point's delay, and the whole run 64, 80 and 54 ns; the first cut's REF
* pulse ran to a fixed fall 120 ps after the longest delay and made every cycle 0.75, 0.95 and 0.62 ns
* (runs 90, 115 and 75 ns).
* Q is sampled at the end of each cycle (linearize), with the cycle's REF-to-DIVR time (probe dl, in
* ps); benches/tdc_post.py turns them into thresholds, bins, step, range, DNL and hysteresis.
* Sources: REF and DIVR each from a 20 ps edge through 1 kohm and 2 fF (a source's output) into a
* transistor inverter of the bench (REF: 4 fins, a reference buffer; DIVR: 2 fins, a small flop's
* output); DCO and CAL held low through 1-fin inverters; each Q carries a wire load.
* Each run starts from the block's operating point, every Q held at 0 there (.ic: the flops' hold latches
* have no unique operating point, and without it the op leaves them half-way, Q at 0.33 V at tt). The
* first cut started from uic, every node at 0 V: VM (tdc_vm with 100 fF, time constant about 0.3 ns at tt,
* 0.5 ns at ss) was still 5.4 / 29.6 / 0.4 mV below its DC value at phase 1's REF edge at tt / ss / ff,
* and 3.7 / 20.7 / 0.5 mV at the ramp's first clock edge.
* Maximum time step 2 ps, the house's. At ff the ramp stopped on a too-small time step ("trouble with
* node refg") at 1.1 to 63.4 ns in different runs, whatever the REF source (pulse or B source, 100 ohm
* or 1 kohm), the step (3, 2, 1 ps), xmu 0.4, gmin 1e-10, abstol 1e-10 or a 10 Gohm shunt on every node;
* with reltol 2e-3 (and the shunt: 70 pA at 0.7 V, below the devices' leakage) it ran through.
.options reltol=2e-3 rshunt=1e10
* Gear integration (the house's is trap): with the VM divider and the flops' clock buffer (issue 28) the ramp
* at ff stopped on 'timestep too small' at 16.38 ns under trap, with reltol 2e-3 and 3e-3 alike (a flop
* deciding near metastability at the fine point u = 15.8); under gear it ran through (step 5.766 ps, range
* 178.75 ps, no thermometer fault; run build/tdcfix/tdc_ff_gear, 23 Dec)
.options method=gear
* the operating point by source stepping at once: gmin stepping fails here (a singular matrix at the hold
* latches) after about 2000 iterations, 20 s at tt; source stepping alone converges in 2 to 3 s at every corner
.options gminsteps=0
.include spice/tdc.sp

* phase-1 values (rewritten by alterparam for phase 2): cycle tc from t0; DIVR at tdv into the cycle,
* REF from tdv - (the point's delay) to tdv + tdec (phase 1: REF from 200 ps to 1.1 ns, DIVR at 0.9 ns)
.param t0=1n tc=1.4n tdv=900p tdec=200p base=700p lsb=0
* k0: REF's first pulsed cycle; phase 1 has no pulse before its edge (VM at DC there), phase 2 has cycle -1
* (the ramp's first point sees a previous cycle like every other point)
.param k0=0
* the ramp in LSB units: coarse from ua0 by cst for na points, fine from uf0 by fst for nf points,
* coarse from uc0 by cst for nc points; then back
* (the flops decide about 30 ps after the clock's edge crosses mid-rail, with the tap still rising:
* with VM from tdc_vm and its 100 fF CVM (spice/tdc.sp) threshold k sits near u = k - 1.2 at tt, k - 1.1
* at ss and ff, 1.1 to 1.5 LSB later than with the first cut's VM (k - 2.6, k - 2.2 at ss; tdc bench runs
* tdc_C in a separate clone's build/s2, 21 Dec, whose fine window missed thresholds 14 to 17); the fine part covers
* thresholds 13 to 18; the coarse ends, -3.0 and 31.45 (31.9 down), leave at least one point, 0.9 LSB,
* beyond thresholds 0 and 31 at every corner in each ramp; the points are those of the first cut's ramp
* (-6 to 31.15 less its two lowest and its highest), moved 1.2 LSB later with the thresholds)
.param ua0=-3.0 cst=0.9 na=17 uf0=11.8 fst=0.25 nf=21 uc0=17.05 nc=17
.param nup={na + nf + nc}
.param tr=20p tdiv=150p

Vdd vdd 0 {vdd}
* the block's own supply, for its power
Vddt vddt 0 {vdd}
Vss vss 0 0

* ---- REF: cycle k >= k0 rises at t0 + k*tc + tdv - ddl(k) (ddl below), falls at t0 + k*tc + tdv + tdec
.func kc(t) {floor((t - t0) / tc)}
* (a B source like DIVR's: with a pulse source the ff run stopped at REF edges, time step too small,
* at 3 ps and at 2 ps maximum step, with 100 ohm and with 1 kohm and 2 fF alike)
.func xr(t) {(t - t0) - tc * kc(t) - tdv + ddl(kc(t))}
.func xf(t) {(t - t0) - tc * kc(t) - tdv - tdec}
Brefs refs 0 v = {vdd} * (1 - u(kc(time) - k0 + 0.5) * (min(max(xr(time) / tr, 0), 1) - min(max(xf(time) / tr, 0), 1)))
Rref refs refg {1k*rscale}
Nrp ref refg vdd vdd pmos_lvt l=20n nfin=4
Nrn ref refg vss vss nmos_lvt l=20n nfin=4
Cref ref 0 {wire*cscale}
Crefg refg 0 {2f*cscale}

* ---- DIVR: rises at t0 + k*tc + tdv, delta(k) after REF, high for tdiv; a 2-fin inverter (a small
* flop's output stage)
* u(x) is the unit step; segment flags of the up ramp's point j (a, f, c) and of the down ramp
.func sf(j) {u(j - na + 0.5) - u(j - na - nf + 0.5)}
.func sc(j) {u(j - na - nf + 0.5)}
.func uu(j) {(ua0 + cst * j) * (1 - sf(j) - sc(j)) + (uf0 + fst * (j - na)) * sf(j) + (uc0 + cst * (j - na - nf)) * sc(j)}
.func hh(j) {cst / 2 * (1 - sf(j)) + fst / 2 * sf(j)}
.func md(k) {u(k - nup + 0.5)}
.func uk(k) {uu(k) * (1 - md(k)) + (uu(2 * nup - 1 - k) + hh(2 * nup - 1 - k)) * md(k)}
.func ddl(k) {base + lsb * uk(k)}
.func xd(t) {(t - t0) - tc * kc(t) - tdv}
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

* the flops' outputs in the operating point (their hold latches are bistable)
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0
.ic v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0 v(q21)=0 v(q22)=0
.ic v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0 v(q31)=0
* (phase 1 ends at REF's next rise, 2.6 ns: nothing after its power window is read)
.tran 1p 2.6n 0 2p

.control
* ---- phase 1: one REF edge at t0 + toff = 1.2 ns, DIVR 700 ps later
run
let tw = 1.19n
let vh = 0.5 * v(vdd)[0]
meas tran txref when v(ref)=$&vh rise=1 td=$&tw
meas tran txdivr when v(divr)=$&vh rise=1 td=$&tw
meas tran txck when v(xt.ck)=$&vh rise=1 td=$&tw
* VM's DC value (the operating point at t = 0) and its distance from it at the REF edge
let vmdc = v(xt.vm)[0]
meas tran vmedge find v(xt.vm) at=$&txref
let vmdcmv = vmdc * 1e3
let vmoffmv = (vmedge - vmdc) * 1e3
echo "vm_dc_mv = $&vmdcmv"
echo "vm_edge_off_mv = $&vmoffmv"
* (phase 2 reads these as variables: vectors stay with phase 1's plot)
set vhs = $&vh
set vmdcs = $&vmdc
* power at 250 MHz: the still current just before the edge (VM's inverter, leakage), and the charge over
* exactly one of phase 1's cycles (tc = 1.4 ns: 1.15 to 2.55 ns, from 50 ps before REF's rise at 1.2 ns to
* 50 ps before the next at 2.6 ns), which holds one line rise, one DIVR pulse at the flops and one line
* fall (2.1 ns); that charge above the still current, once a 4 ns reference cycle, plus the still current.
* The first cut's window (1.15 to 3 ns) also held the next cycle's REF rise: two rises and one fall.
meas tran iq avg i(vddt) from=1.13n to=1.19n
meas tran qcyc integ i(vddt) from=1.15n to=2.55n
let pw = -v(vdd)[0] * ((qcyc - iq * 1.4n) * 250e6 + iq) * 1e6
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
* ---- phase 2: the ramp around the measured line. DIVR at tdv into each cycle: REF's earliest rise
* (the longest delay, dhi) 40 ps into the cycle. REF falls tdec after DIVR's rise, well after DIVR's
* fall (tdiv): a REF edge while the flops evaluate, or just after, moves their thresholds (at tt REF
* falling 100 ps after DIVR moved the fine thresholds by +1.9 ps, 200 ps by +0.9 ps, 250 ps by none:
* runs hB/tdc_tt and hB/tdiag, 21 Dec 2026); tdec = 120 ps + 18 steps is what the first cut's ramp
* gave its fine part (REF high to 120 ps after the longest delay): 254 ps at tt, 307 at ss, 221 at ff.
* The next DIVR comes tmar = 20 ps or more after REF's falling edge has crossed the last tap (33 steps
* after REF): the flops then read every tap low (the first cut left 100 ps there; no thermometer fault
* at any corner with 20 ps, runs hB/tdc3_tt, _ss, _ff). REF's low time between cycles is kept at 60 ps
* or more (40 ps before the longest delay's rise, 20 ps after the fall), which sets the cycle at every
* corner here. Cycles: 2 x (na + nf + nc).
let dhi = basem + lsbm * 32.0
let tdvv = dhi + 40p
let tdecv = 120p + 18 * lsbm
let tmarv = 20p
let tcv = tdecv + 33 * lsbm + tmarv
if tcv lt tdvv + tdecv + 20p
  let tcv = tdvv + tdecv + 20p
end
let ncyc = 2 * (17 + 21 + 17)
let nck = ncyc - 1
set nckv = $&nck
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
alterparam tdv=$&tdvv
alterparam tdec=$&tdecv
alterparam tc=$&tcv
alterparam k0=-1
reset
save v(xt.vm) v(xt.ck) v(dl) v(kk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
tran $&tcv $&tstopv $&tstartv 2p
* VM 5 ps before the first saved clock edge (cycle 1's) and the last (cycle ncyc - 1's), less its DC value
meas tran tck1 when v(xt.ck)=$vhs rise=1
meas tran tckl when v(xt.ck)=$vhs rise=$nckv
let tck1b = tck1 - 5p
let tcklb = tckl - 5p
meas tran vmck1 find v(xt.vm) at=$&tck1b
meas tran vmckl find v(xt.vm) at=$&tcklb
let vmck1mv = (vmck1 - $vmdcs) * 1e3
let vmcklmv = (vmckl - $vmdcs) * 1e3
echo "vm_ramp_cycle1_off_mv = $&vmck1mv"
echo "vm_ramp_last_off_mv = $&vmcklmv"
linearize
wrdata codes.txt v(dl) v(kk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
.endc
.end
