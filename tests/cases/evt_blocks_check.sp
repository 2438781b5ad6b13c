* Check of the event-driven DCO, divider and retime stand-in (osc_div_evt, model/evt_blocks.sp).
* Plain ngspice, no transistors, no kit: the code bits are PWL voltage sources. Run (the include is
* relative to this file):  ngspice -b tests/cases/evt_blocks_check.sp
* It prints name = number lines and checks:
*   1. DIVR's period at fixed codes (band 47, I 67, P 15: 6.5 GHz, N = 26) against evt_n / f: per_err_ppm
*      (limit 100 ppm, 0.01 %); and the first DIVR edge against its expected time (DCO falling edge
*      1.5 periods in, plus evt_tq): first_err_ps.
*   2. Phase continuity: P steps 15 -> 20 at 62.37 ns; DIVR's next ten edges against the integral of
*      f from the last edge before the step (f1 before, f2 after): pstep_err1_ps ... pstep_err10_ps,
*      far under 1 ps, beside the shift the step makes by its tenth edge (pstep_shift10_ps, about 28 ps).
*   3. An I step (67 -> 68 at 110.7 ns) and a band step (47 -> 48 at 150.1 ns): f from DIVR's periods
*      before and after each beside the equation's (fi_before_ghz, fi_expect_before_ghz, fi_after_ghz,
*      fi_expect_after_ghz, fi_step_mhz, fi_step_expect_mhz; fb_... the same for the band step).
*   4. Run time for 200 ns (rusage, at the end of the log).
* Each step is a 1 ps ramp of the bits that change, centred on the step time.
.param vdd=0.7
.param f0=6.5e9 kb=0.027 ki=6.37e6 kp=0.968e6 nd=26 tq=30.5e-12 tr=10e-12
.param tsp=62.37e-9 tsi=110.7e-9 tsb=150.1e-9
.param f1={f0} f2={f0 + 5*kp} f3={f0 + 5*kp + ki} f4={f0*(1 + kb) + ki + 5*kp}

.include ../../model/evt_blocks.sp

vdd vdd 0 {vdd}
* band 47 = 101111 -> 48 = 110000 at tsb
vb0 b0 0 pwl(0 {vdd} {tsb-0.5p} {vdd} {tsb+0.5p} 0)
vb1 b1 0 pwl(0 {vdd} {tsb-0.5p} {vdd} {tsb+0.5p} 0)
vb2 b2 0 pwl(0 {vdd} {tsb-0.5p} {vdd} {tsb+0.5p} 0)
vb3 b3 0 pwl(0 {vdd} {tsb-0.5p} {vdd} {tsb+0.5p} 0)
vb4 b4 0 pwl(0 0 {tsb-0.5p} 0 {tsb+0.5p} {vdd})
vb5 b5 0 {vdd}
* I 67 = 1000011 -> 68 = 1000100 at tsi
vi0 i0 0 pwl(0 {vdd} {tsi-0.5p} {vdd} {tsi+0.5p} 0)
vi1 i1 0 pwl(0 {vdd} {tsi-0.5p} {vdd} {tsi+0.5p} 0)
vi2 i2 0 pwl(0 0 {tsi-0.5p} 0 {tsi+0.5p} {vdd})
vi3 i3 0 0
vi4 i4 0 0
vi5 i5 0 0
vi6 i6 0 {vdd}
* P 15 = 01111 -> 20 = 10100 at tsp
vp0 p0 0 pwl(0 {vdd} {tsp-0.5p} {vdd} {tsp+0.5p} 0)
vp1 p1 0 pwl(0 {vdd} {tsp-0.5p} {vdd} {tsp+0.5p} 0)
vp2 p2 0 {vdd}
vp3 p3 0 pwl(0 {vdd} {tsp-0.5p} {vdd} {tsp+0.5p} 0)
vp4 p4 0 pwl(0 0 {tsp-0.5p} 0 {tsp+0.5p} {vdd})

xevt b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 p0 p1 p2 p3 p4 divr vdd 0 osc_div_evt
+ evt_f0={f0} evt_b0=47 evt_i0=67 evt_kb={kb} evt_ki={ki} evt_kp={kp} evt_n={nd} evt_tq={tq} evt_tr={tr}
+ evt_ph=0

* a large maximum step, as in the settling run: the edges come from the event queue, not the step
.tran 10p 200n 0 50p

.csparam f0={f0} kb={kb} ki={ki} kp={kp} nd={nd} tq={tq} tsp={tsp} tsi={tsi} tsb={tsb} vh={vdd/2}
.csparam f1={f1} f2={f2} f3={f3} f4={f4}

.control
run
set numdgt=10
* ngspice's meas rounds a result to 7 digits (50 fs at 100 ns): every time below is a trig/targ
* difference from a nearby edge, or enters the figures only through a small coefficient.
* ---- 1. period at fixed codes, and the first edge
meas tran t1st when v(divr)=vh rise=1
meas tran d10 trig v(divr) val=vh rise=2 targ v(divr) val=vh rise=12
let per_ns = d10/10*1e9
let per_expect_ns = nd/f1*1e9
let per_err_ppm = (d10/10/(nd/f1) - 1)*1e6
let first_err_ps = (t1st - (1.5/f1 + tq))*1e12
* ---- 2. phase continuity across the P step: ta is DIVR's last edge before the step, so ta - tq is a
* DCO falling edge, and the m-th DCO falling edge after it comes where the integral of f from ta - tq
* reaches m*nd (f1 to the step, f2 after); DIVR follows it by tq. dm = the m-th DIVR edge after the step
* less ta (ta's rounding enters the prediction only times 1 - f1/f2, under 1e-3). Expected error: up to
* a half DCO period times (f2 - f1)/f2 (d_osc fixes each half period whole: model/evt_blocks.sp), 57 fs
* here.
let td0 = tsp - nd/f1
meas tran ta when v(divr)=vh td=td0 rise=1
meas tran d1 trig v(divr) val=vh td=td0 rise=1 targ v(divr) val=vh td=tsp rise=1
meas tran d2 trig v(divr) val=vh td=td0 rise=1 targ v(divr) val=vh td=tsp rise=2
meas tran d5 trig v(divr) val=vh td=td0 rise=1 targ v(divr) val=vh td=tsp rise=5
meas tran d10 trig v(divr) val=vh td=td0 rise=1 targ v(divr) val=vh td=tsp rise=10
let pstep_err1_ps = (d1 - (tsp - ta + tq + (1*nd - f1*(tsp - ta + tq))/f2))*1e12
let pstep_err2_ps = (d2 - (tsp - ta + tq + (2*nd - f1*(tsp - ta + tq))/f2))*1e12
let pstep_err5_ps = (d5 - (tsp - ta + tq + (5*nd - f1*(tsp - ta + tq))/f2))*1e12
let pstep_err10_ps = (d10 - (tsp - ta + tq + (10*nd - f1*(tsp - ta + tq))/f2))*1e12
let pstep_shift10_ps = (10*nd/f1 - d10)*1e12
* ---- 3. I step and band step: f from eight DIVR periods before and after each
let tdb = tsi - 9*nd/f2
let tda = tsi + nd/f2
meas tran pib trig v(divr) val=vh td=tdb rise=1 targ v(divr) val=vh td=tdb rise=9
meas tran pia trig v(divr) val=vh td=tda rise=1 targ v(divr) val=vh td=tda rise=9
let fi_before_ghz = 8*nd/pib*1e-9
let fi_after_ghz = 8*nd/pia*1e-9
let fi_expect_before_ghz = f2*1e-9
let fi_expect_after_ghz = f3*1e-9
let fi_step_mhz = (fi_after_ghz - fi_before_ghz)*1e3
let fi_step_expect_mhz = ki*1e-6
let tdb = tsb - 9*nd/f3
let tda = tsb + nd/f3
meas tran pbb trig v(divr) val=vh td=tdb rise=1 targ v(divr) val=vh td=tdb rise=9
meas tran pba trig v(divr) val=vh td=tda rise=1 targ v(divr) val=vh td=tda rise=9
let fb_before_ghz = 8*nd/pbb*1e-9
let fb_after_ghz = 8*nd/pba*1e-9
let fb_expect_before_ghz = f3*1e-9
let fb_expect_after_ghz = f4*1e-9
let fb_step_mhz = (fb_after_ghz - fb_before_ghz)*1e3
let fb_step_expect_mhz = (f4 - f3)*1e-6
echo "--- results"
print per_ns per_expect_ns per_err_ppm first_err_ps
print pstep_err1_ps pstep_err2_ps pstep_err5_ps pstep_err10_ps pstep_shift10_ps
print fi_before_ghz fi_expect_before_ghz fi_after_ghz fi_expect_after_ghz fi_step_mhz fi_step_expect_mhz
print fb_before_ghz fb_expect_before_ghz fb_after_ghz fb_expect_after_ghz fb_step_mhz fb_step_expect_mhz
* ---- 4. run time
rusage trantime tranpoints
.endc
.end
