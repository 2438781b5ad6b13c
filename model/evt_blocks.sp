* osc_div_evt: event-driven stand-in for the DCO, the divider and the retime flop together, for the
* settling run (the refbuf, the TDC and the code buffers stay transistors). It is fitted to the
* transistor benches at the corner (parameters below); it never stands in a sign-off figure of the DCO,
* the divider or the retime flop themselves.
*
* Ports: the code bits B0..B5 (band), I0..I6 (integral), P0..P4 (proportional), each an analog voltage
* from a code buffer (a bit is 1 above half the supply, the supply read from the VDD port); DIVR, the
* retimed divider output into the TDC; VDD, VSS.
*
* Equation (DCO frequency; BAND, I and P the binary codes read from the bits):
*   f = evt_f0 * (1 + evt_kb)^(BAND - evt_b0) + evt_ki * (I - evt_i0) + evt_kp * (P - 15)
* DIVR: the divider's output (high for one DCO period every evt_n periods, switched by the DCO's
* rising edge) sampled on the DCO's falling edge; its rising mid-swing comes evt_tq after that falling
* edge, with a 10-90 % edge of evt_tr. Phase: the DCO rises where evt_ph + integral(f dt) is a whole
* number and falls half-way between.
*
* Parameters:
*   evt_f0  Hz, f at band evt_b0, I = evt_i0, P = 15     evt_kb  band step, (f(b+1) / f(b)) - 1
*   evt_ki  Hz per integral code                       evt_kp  Hz per proportional code
*   evt_n   divide ratio                                evt_tq  s, DCO falling edge to DIVR mid-swing
*   evt_tr  s, DIVR 10-90 % edge time                   evt_ph  DCO phase at t = 0, fraction of a period
*   evt_ton s, the time from which f follows the codes; before it f = evt_f0 (default 0)
* Defaults (tt): the DCO bench's final cut (6.5 GHz at band 47, I = 67.7, taken here as I = 67; kp 0.968
* and ki 6.37 MHz) and the div bench (DIVR 30.5 ps after the DCO's falling edge); the 10 ps edge is a
* placeholder until the retime flop's output edge into the TDC is fitted. Fit all at the run's corner.
*
* Structure (no DCO-rate edge ever reaches the analog solver):
*   1. B-sources: the three codes from the bits, and f in GHz as one control voltage (f_ghz).
*   2. d_osc: the oscillator, as its inverse DCOB (d_osc's output rises where the DCO falls, so the
*      retime flop clocks straight on d_osc's own edge, with no gate delay in between).
*   3. d_inverter then d_fdiv: the divider counts the DCO's rising edges, as the transistor divider does.
*   4. d_dff: the retime flop, clocked by DCOB's rising edge (the DCO's falling edge).
*   5. dac_bridge into a 0..1 ramp, then a B-source DIVR = V(VDD, VSS) * ramp: dac_bridge's out_high
*      cannot take a node, so the supply is applied after it, read from the VDD port.
*
* What d_osc does on a control change (ngspice 45, d_osc rewritten for ngspice bug 629; read from its
* source, cfunc.mod of d_osc, and seen in tests/cases/evt_blocks_check.sp): it is not a phase integrator.
* Each half period is timed from the previous edge as half of 1 / f(control), with the control read at
* one call that comes 75 % or more of the way into that half period (a call it queued for itself, or an
* accepted analog time point, whichever is first); at that call it posts the edge at its exact time and
* the half period is fixed. So a control change takes effect at the next half period not yet fixed,
* whole: a change before the 75 % point retimes the half period in progress in full, a later one waits
* for the next. The edge time error against the integral of f is at most a half period times the
* relative step (a 5-code P step at 6.5 GHz: under 0.06 ps), and it does not grow. Its duty_cycle is
* 0.5 and its rise_delay and fall_delay are not used (edges come out at their exact times).
* Limit of d_osc: if the frequency rises more than a third within one half period (so that the edge due
* is already past at the call), d_osc posts no edge at that call but a temporary breakpoint, and posts
* it at a following call, after its due time: a phase error of a fraction of that half period, once.
* Seen in a scratch run, 6.5 to 13 GHz 65 % into a half period: the edge came 20.7 ps after its due time
* at 13 GHz, 4.3 ps before the integral's, and the oscillator ran on at 13 GHz. Band steps (2.7 %) and
* the settling run's P and I steps are far below it.
*
* evt_ton: the loop decks write the logic's registers on a boot clock before the loop closes (to 0.92 ns:
* benches/loop.py) and the codes pass through their preset values and others on the way; the settling
* decks set evt_ton = 1 ns, so that the oscillator runs at evt_f0, the frequency at the preset codes, until
* the codes are the presets. Before it, d_osc's reading of codes that change within a half period at
* whatever analog time point came first put a phase on DIVR that depended on the deck's time points
* (design failure 4).
*
* Use: start the transient without uic, with the supply at 0 at t = 0 (a PWL from 0): d_osc never starts
* under uic in ngspice 45, and with no supply the operating point is every node at 0, the start uic would
* give. XSPICE's presence lowers trtol to 1 for the whole deck (ngspice says so in the log).
*
* Design failures (each met while building this file, with its cause and fix):
* 1. DIVR's edges 0.9 ps late: d_dff's rise_delay and fall_delay have a floor of 1 ps (a value under
*    it is raised to it, with a warning). Fix: both at 1 ps, taken out of clk_delay.
* 2. DIVR's ramp unresolved at a large step (one 100 ps step from 0 to the rail): dac_bridge posts a time
*    point at the ramp's start only. Fix: the second bridge channel above marks the ramp's end.
* 3. The oscillator stood still in a deck run with uic (DIVR stayed at 0, the TDC read nothing): d_osc
*    does not start under uic. Fix: no uic, the supply ramped from 0 (above).
* 4. DIVR's phase at the loop's closure moved with the deck's time points: 0.30 ps between a 3 ps and a
*    2 ps maximum step, 0.59 ps with the settling run's pacer (tt, the settling deck's first 40 ns), so
*    the pre-run's DIVR edges, from which REF is placed, were not the settling run's. Cause: f followed
*    the codes from t = 0, through the boot writes. Fix: evt_ton (above); with it the two DIVRs agree
*    within 0.001 ps. With it the loop bench's aperture run at tt reads +2.56 LSB (+2.36 before), at
*    a flat 3 ps step as with the pacer (21 Dec).
*
* ngspice's names are case-blind: no inner node shares a port's name.
.subckt osc_div_evt B0 B1 B2 B3 B4 B5 I0 I1 I2 I3 I4 I5 I6 P0 P1 P2 P3 P4 DIVR VDD VSS
+ params: evt_f0=6.5e9 evt_b0=47 evt_i0=67 evt_kb=0.027 evt_ki=6.37e6 evt_kp=0.968e6 evt_n=26
+ evt_tq=30.5e-12 evt_tr=10e-12 evt_ph=0 evt_ton=0

* ---- 1. codes from the bits (1 above half the supply read at the VDD port)
Bband band_code VSS V = (v(B0,VSS) > v(VDD,VSS)/2) + 2*(v(B1,VSS) > v(VDD,VSS)/2)
+ + 4*(v(B2,VSS) > v(VDD,VSS)/2) + 8*(v(B3,VSS) > v(VDD,VSS)/2) + 16*(v(B4,VSS) > v(VDD,VSS)/2)
+ + 32*(v(B5,VSS) > v(VDD,VSS)/2)
Bint int_code VSS V = (v(I0,VSS) > v(VDD,VSS)/2) + 2*(v(I1,VSS) > v(VDD,VSS)/2)
+ + 4*(v(I2,VSS) > v(VDD,VSS)/2) + 8*(v(I3,VSS) > v(VDD,VSS)/2) + 16*(v(I4,VSS) > v(VDD,VSS)/2)
+ + 32*(v(I5,VSS) > v(VDD,VSS)/2) + 64*(v(I6,VSS) > v(VDD,VSS)/2)
Bprop prop_code VSS V = (v(P0,VSS) > v(VDD,VSS)/2) + 2*(v(P1,VSS) > v(VDD,VSS)/2)
+ + 4*(v(P2,VSS) > v(VDD,VSS)/2) + 8*(v(P3,VSS) > v(VDD,VSS)/2) + 16*(v(P4,VSS) > v(VDD,VSS)/2)

* ---- the equation, f in GHz. Up to evt_ton (at t = 0 at least: the operating point, the supply still at
* 0, no code read) f is evt_f0, so that d_osc places its start phase evt_ph at the operating frequency;
* afterwards f follows the codes.
* Floor 0.1 GHz: d_osc needs a positive frequency.
Bf f_ghz VSS V = max(0.1, 1e-9 * (time > evt_ton ?
+ evt_f0 * pwr(1 + evt_kb, v(band_code,VSS) - evt_b0) + evt_ki * (v(int_code,VSS) - evt_i0)
+ + evt_kp * (v(prop_code,VSS) - 15) : evt_f0))

* ---- 2. the oscillator, output DCOB (low, then rising where the DCO falls). Table: 1 V is 1 GHz,
* straight through the origin (d_osc extrapolates the end segments; every entry positive). Its delays
* are set only because XSPICE defaults them to 1 ns: d_osc does not use them.
aosc %vd(f_ghz VSS) dcob_d evt_osc
.model evt_osc d_osc(cntl_array=[1 20] freq_array=[1e9 20e9] duty_cycle=0.5
+ init_phase={360*evt_ph} rise_delay=1e-12 fall_delay=1e-12)

* ---- 3. the divider on the DCO's rising edges; output high for one DCO period every evt_n, as the
* transistor divider's DIV. Its 1 ps delays only need to stay well inside a half DCO period (setup).
ainv dcob_d dco_d evt_inv
.model evt_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
adiv dco_d div_d evt_div
.model evt_div d_fdiv(div_factor={evt_n} high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12
+ freq_in_load=1e-15)

* ---- 4. the retime flop on DCOB's rising edge (the DCO's falling edge). The bridge's ramp (step 5)
* reaches mid-swing a half ramp (evt_tr / 1.6) after the flop's output: the flop's delay (d_dff adds
* clk_delay and rise_delay or fall_delay, each at least 1 ps) is the rest. evt_tq must exceed
* evt_tr / 1.6 + 1 ps.
aret div_d dcob_d NULL NULL divr_d NULL evt_ff
.model evt_ff d_dff(clk_delay={evt_tq - evt_tr/1.6 - 1e-12} rise_delay=1e-12 fall_delay=1e-12
+ set_delay=1e-12 reset_delay=1e-12 data_load=1e-15 clk_load=1e-15)

* ---- 5. to the analog DIVR. dac_bridge ramps linearly over t_rise = evt_tr / 0.8 (10-90 % is evt_tr).
* dac_bridge posts a time point at the ramp's start only: the second channel, a copy of the flop's output
* one ramp later into a dummy node, posts one at the ramp's end, so the ramp is solved exactly whatever
* the maximum time step (without it, one 100 ps step took DIVR from 0 to the rail).
aend divr_d divr_e evt_end
.model evt_end d_buffer(rise_delay={evt_tr/0.8} fall_delay={evt_tr/0.8} input_load=1e-15)
abr [divr_d divr_e] [divr_u divr_end] evt_dac
.model evt_dac dac_bridge(out_low=0 out_high=1 t_rise={evt_tr/0.8} t_fall={evt_tr/0.8} input_load=1e-15)
Bdivr DIVR VSS V = v(VDD,VSS) * v(divr_u)
.ends osc_div_evt
