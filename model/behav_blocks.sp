* Behavioural stand-ins for the analog blocks, for the behavioural loop only (make behav). Each has the
* ports of its transistor block, so that a block is swapped for its transistors by its subcircuit name
* alone. None of them ever stands in a sign-off deck: the loop bench uses the transistor blocks only.
* Parameters (.param in the deck): beh_f0 (Hz, frequency at band 32, I 64, P 15), beh_kb (band step, a
* share), beh_ki (Hz per I code), beh_kp (Hz per P code), beh_d (TDC step, s), beh_n (divide ratio).

.model beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model beh_tap d_buffer(rise_delay={beh_d} fall_delay={beh_d})
.model beh_ff d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
.model beh_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model beh_fdiv d_fdiv(div_factor={beh_n} high_cycles={floor(beh_n/2)} i_count=0 rise_delay=1e-13 fall_delay=1e-13)

* Reference buffer: REF follows REF_IN, REFB is its inverse.
.subckt refbuf_beh REF_IN REF REFB VDD VSS
a1 [REF_IN] [d_in] beh_adc
a2 d_in d_nin beh_inv
a3 [d_in d_nin] [REF REFB] beh_dac
.ends

* (ngspice names are case-blind: inner digital nodes must not share a port's name.)
* TDC: REF through 32 ideal delays of beh_d, sampled by DIVR; Q[k] = 1 once REF's edge passed tap k.
.subckt tdc_beh REF DIVR DCO CAL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19
+ Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDD VSS
a1 [REF DIVR] [t0 clk] beh_adc
ad1 t0 t1 beh_tap
ad2 t1 t2 beh_tap
ad3 t2 t3 beh_tap
ad4 t3 t4 beh_tap
ad5 t4 t5 beh_tap
ad6 t5 t6 beh_tap
ad7 t6 t7 beh_tap
ad8 t7 t8 beh_tap
ad9 t8 t9 beh_tap
ad10 t9 t10 beh_tap
ad11 t10 t11 beh_tap
ad12 t11 t12 beh_tap
ad13 t12 t13 beh_tap
ad14 t13 t14 beh_tap
ad15 t14 t15 beh_tap
ad16 t15 t16 beh_tap
ad17 t16 t17 beh_tap
ad18 t17 t18 beh_tap
ad19 t18 t19 beh_tap
ad20 t19 t20 beh_tap
ad21 t20 t21 beh_tap
ad22 t21 t22 beh_tap
ad23 t22 t23 beh_tap
ad24 t23 t24 beh_tap
ad25 t24 t25 beh_tap
ad26 t25 t26 beh_tap
ad27 t26 t27 beh_tap
ad28 t27 t28 beh_tap
ad29 t28 t29 beh_tap
ad30 t29 t30 beh_tap
ad31 t30 t31 beh_tap
ad32 t31 t32 beh_tap
af0 t1 clk NULL NULL dq0 dnq0 beh_ff
af1 t2 clk NULL NULL dq1 dnq1 beh_ff
af2 t3 clk NULL NULL dq2 dnq2 beh_ff
af3 t4 clk NULL NULL dq3 dnq3 beh_ff
af4 t5 clk NULL NULL dq4 dnq4 beh_ff
af5 t6 clk NULL NULL dq5 dnq5 beh_ff
af6 t7 clk NULL NULL dq6 dnq6 beh_ff
af7 t8 clk NULL NULL dq7 dnq7 beh_ff
af8 t9 clk NULL NULL dq8 dnq8 beh_ff
af9 t10 clk NULL NULL dq9 dnq9 beh_ff
af10 t11 clk NULL NULL dq10 dnq10 beh_ff
af11 t12 clk NULL NULL dq11 dnq11 beh_ff
af12 t13 clk NULL NULL dq12 dnq12 beh_ff
af13 t14 clk NULL NULL dq13 dnq13 beh_ff
af14 t15 clk NULL NULL dq14 dnq14 beh_ff
af15 t16 clk NULL NULL dq15 dnq15 beh_ff
af16 t17 clk NULL NULL dq16 dnq16 beh_ff
af17 t18 clk NULL NULL dq17 dnq17 beh_ff
af18 t19 clk NULL NULL dq18 dnq18 beh_ff
af19 t20 clk NULL NULL dq19 dnq19 beh_ff
af20 t21 clk NULL NULL dq20 dnq20 beh_ff
af21 t22 clk NULL NULL dq21 dnq21 beh_ff
af22 t23 clk NULL NULL dq22 dnq22 beh_ff
af23 t24 clk NULL NULL dq23 dnq23 beh_ff
af24 t25 clk NULL NULL dq24 dnq24 beh_ff
af25 t26 clk NULL NULL dq25 dnq25 beh_ff
af26 t27 clk NULL NULL dq26 dnq26 beh_ff
af27 t28 clk NULL NULL dq27 dnq27 beh_ff
af28 t29 clk NULL NULL dq28 dnq28 beh_ff
af29 t30 clk NULL NULL dq29 dnq29 beh_ff
af30 t31 clk NULL NULL dq30 dnq30 beh_ff
af31 t32 clk NULL NULL dq31 dnq31 beh_ff
a2 [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 dq16 dq17 dq18 dq19 dq20
+ dq21 dq22 dq23 dq24 dq25 dq26 dq27 dq28 dq29 dq30 dq31] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20
+ Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31] beh_dac
.ends

* DCO as a phase integrator: f = beh_f0 (1 + beh_kb)^(band - 32) + beh_ki (I - 64) + beh_kp (P - 15),
* the phase is the integral of f (a 1 F capacitor charged by a current f), and the three outputs are
* square waves of that phase with edges of about a twentieth of a period.
.subckt dco_beh B0 B1 B2 B3 B4 B5 I0 I1 I2 I3 I4 I5 I6 P0 P1 P2 P3 P4 OUTA OUTB OUTC VDD VSS
.func bit(x) {v(x) > vdd/2 ? 1 : 0}
Bf f 0 V = beh_f0*pwr(1+beh_kb, (v(B0)>vdd/2)+2*(v(B1)>vdd/2)+4*(v(B2)>vdd/2)+8*(v(B3)>vdd/2)
+ +16*(v(B4)>vdd/2)+32*(v(B5)>vdd/2)-32)
+ + beh_ki*((v(I0)>vdd/2)+2*(v(I1)>vdd/2)+4*(v(I2)>vdd/2)+8*(v(I3)>vdd/2)+16*(v(I4)>vdd/2)
+ +32*(v(I5)>vdd/2)+64*(v(I6)>vdd/2)-64)
+ + beh_kp*((v(P0)>vdd/2)+2*(v(P1)>vdd/2)+4*(v(P2)>vdd/2)+8*(v(P3)>vdd/2)+16*(v(P4)>vdd/2)-15)
Bphi 0 phi I = v(f)
Cphi phi 0 1
Bo OUTA 0 V = vdd/2*(1+tanh(3*sin(6.283185307*v(phi))))
Bob OUTB 0 V = vdd/2*(1+tanh(3*sin(6.283185307*v(phi))))
Boc OUTC 0 V = vdd/2*(1+tanh(3*sin(6.283185307*v(phi))))
.ic v(phi)=0.125
.ends

* Divider: an ideal divide by beh_n (the NS inputs are not read).
.subckt div_beh IN NS0 NS1 NS2 NS3 DIV VDD VSS
a1 [IN] [d_in] beh_adc
a2 d_in d_div beh_fdiv
a3 [d_div] [DIV] beh_dac
.ends

* Retime flop: DIV sampled on the rising edge of the DCO.
.subckt retime_beh D CLK Q VDD VSS
a1 [D CLK] [d_d d_clk] beh_adc
a2 d_d d_clk NULL NULL d_q d_nq beh_ff
a3 [d_q] [Q] beh_dac
.ends

* Output clock gate: the DCO's level while EN is high, low otherwise (no flops, no latency: the
* behavioural loop's figures do not read CLKOUT's starts and stops).
.subckt clkgate_beh DCO EN DCOG VDD VSS
Bo DCOG 0 V = v(EN) > 0.5 * v(VDD) ? v(DCO) : 0
.ends

* Output buffer and code buffer: an ideal copy of the input level.
.subckt outbuf_beh IN OUT VDD VSS
Bo OUT 0 V = v(IN)
.ends
.subckt codebuf_beh IN OUT VDD VSS
Bo OUT 0 V = v(IN)
.ends
