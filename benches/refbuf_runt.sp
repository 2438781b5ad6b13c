* The reference buffer under a runt (design review R25): does a 100 ps pulse on REF_IN reach REF and REFB?
* Run by a deck that includes the corner's header and the netlisted cells (benches/spicerun.py's Corner
* writes both), then this file; run build/refbuf_runt at tt, by hand. Three copies of the
* refbuf, each fed through 200 ohm with 100 ps edges from a 250 MHz reference (rising at 1, 5, 9 ns) with
* one extra pulse in the low half of the second period: copy A a pulse of 100 ps at half height (100 ps
* edges, no flat top), copy B 100 ps of flat top (200 ps at half height), copy C no extra pulse (the
* reference). REF loads each copy with the TDC line's input (16 gate fins: two 4-fin inverters, design
* review R32's lesser note) and its wire, REFB with a logic clock input (a 4-fin inverter) and 2 fF.
.param tstop=12n
.subckt rinv A Y VDD VSS nf=2
Np Y A VDD VDD pmos_lvt l=20n nfin={nf}
Nn Y A VSS VSS nmos_lvt l=20n nfin={nf}
.ends rinv
.subckt rtest SRC VDD VSS
Rs SRC IN {200*rscale}
Cin IN VSS {wire*cscale}
XB IN REF REFB VDD VSS refbuf
Xl1 REF l1 VDD VSS rinv nf=4
Xl2 REF l2 VDD VSS rinv nf=4
Cl1 l1 VSS {wire*cscale}
Cl2 l2 VSS {wire*cscale}
Xlb REFB lb VDD VSS rinv nf=2
Cref REF VSS {2f*cscale}
Crefb REFB VSS {2f*cscale}
Clb lb VSS {wire*cscale}
.ends rtest
Vdd vdd 0 {vdd}
Vss vss 0 0
* the reference, and the runts at 7.5 ns (the middle of the second period's low half, 2 ns after its fall)
Vr0 r0 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Ba sa 0 v = {v(r0) + vdd * max(0, 1 - abs(time - 7.6n) / 100p)}
Bb sb 0 v = {v(r0) + vdd * min(1, max(0, 1 - (abs(time - 7.65n) - 50p) / 100p))}
XA sa vdd vss rtest
XB sb vdd vss rtest
XC r0 vdd vss rtest
.tran 1p {tstop}
.options method=trap
.control
set num_threads=1
run
meas tran a_in_max max v(xa.in) from=7.3n to=8.2n
meas tran b_in_max max v(xb.in) from=7.3n to=8.2n
meas tran a_ref_max max v(xa.ref) from=7.3n to=8.5n
meas tran b_ref_max max v(xb.ref) from=7.3n to=8.5n
meas tran c_ref_max max v(xc.ref) from=7.3n to=8.5n
meas tran a_refb_min min v(xa.refb) from=7.3n to=8.5n
meas tran b_refb_min min v(xb.refb) from=7.3n to=8.5n
meas tran c_refb_min min v(xc.refb) from=7.3n to=8.5n
meas tran a_ref_fall3 when v(xa.ref)={vdd/2} fall=3
meas tran b_ref_fall3 when v(xb.ref)={vdd/2} fall=3
meas tran a_refb_fall3 when v(xa.refb)={vdd/2} fall=3
meas tran b_refb_fall3 when v(xb.refb)={vdd/2} fall=3
meas tran c_ref_rise3 when v(xc.ref)={vdd/2} rise=3
meas tran a_ref_rise3 when v(xa.ref)={vdd/2} rise=3
meas tran b_ref_rise3 when v(xb.ref)={vdd/2} rise=3
meas tran a_refb_rise3 when v(xa.refb)={vdd/2} rise=3
meas tran b_refb_rise3 when v(xb.refb)={vdd/2} rise=3
meas tran c_refb_rise3 when v(xc.refb)={vdd/2} rise=3
meas tran a_ref_rise4 when v(xa.ref)={vdd/2} rise=4
echo "runt_deck_done"
.endc
.end
