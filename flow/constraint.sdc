# Timing constraints of the shipped logic (ASAP7: times in ps, loads in fF); read by the flow and by
# flow/flow.py's sign-off timing. Phases are taken in lock (architecture, clocking and data flow).

# ---- clocks ----
# REFB: REF inverted by refbuf, 250 MHz; everything in the logic registers on its rising edge, which
# comes at REF's falling edge.
create_clock -name refb -period 4000 -waveform {0 2000} [get_ports refb]

# DIVR (retime's output) in lock: it rises just after REF's rising edge, half a period before REFB's
# rising edge; while the TDC word lies in the line, DIVR lies within the line's span of REF's edge
# (tdc_range at ss 321 ps, the widest: CI's run of commit d778211), so up to 330 ps later.
create_clock -name divr -period 4000 -waveform {2000 4000} [get_ports divr]
set_clock_latency -source -early 0 [get_clocks divr]
set_clock_latency -source -late 330 [get_clocks divr]

# DIVR at its fastest (during band search) is a second clock on the same port: the clock tree builder
# takes one clock a pin (CTS-0114), so it stands in flow/fastest_divr.sdc, which the sign-off timing
# reads after this file (flow/flow.py).

# The DIVR count's Gray crossing into REFB (design review R10): the band-search counter's bits may change
# at any phase of REFB during search, so their paths into the first REFB flops must differ by less than
# one of DIVR's fastest periods for a sample to read the old or the new count, never a mix; each is held
# under 800 ps from DIVR's edge. The edge counter's Gray count (edge_ext) is read in lock as above. The bound
# is named from DIVR's clock: synthesis renames three of the eight count flops (u_cnt.g[1], g[6] and g[7]
# were not u_cnt.g* in the synthesized netlist of run build/flow_ho), and DIVR launches nothing else into
# u_cnt.s1.
set_max_delay 800 -from [get_clocks divr] -to [get_cells {u_cnt.s1*}]

# The reference watchdog (rtl/ref_wdog.sv, design review R26): REF's Gray count (on REFB's falling edge)
# into its DIVR synchroniser's first flops, held under 800 ps as the counter's above (DIVR reads the old
# or the new count). Its flag into REFB's two flops and LOCK into DIVR's two are levels taken by
# synchronisers: false paths. The flag's combinational paths to LOCK, OUT_EN, REF_LOST and STATUS change
# only while REFB is stopped or just back, never timed against a REFB edge: false paths.
# (named by its clock edge: synthesis renames two of the count's three flops, as it renames some of u_cnt.g's
# above)
set_max_delay 800 -fall_from [get_clocks refb] -to [get_cells {u_wdog.s1*}]
# (no hold check across it: DIVR's edge falls at any phase of REF's, and the synchroniser takes the old or
# the new count; the flow's hold repair read -195 ps there against DIVR's late latency and padded it:
# run build/flow, 22 Dec)
set_false_path -hold -fall_from [get_clocks refb] -to [get_cells {u_wdog.s1*}]
set_false_path -from [get_cells {u_wdog.lost*}] -to [get_cells {u_wdog.r1*}]
set_false_path -from [get_cells {u_seq.lock*}] -to [get_cells {u_wdog.lk1*}]
set_false_path -from [get_cells {u_wdog.lost*}] -to [get_ports {lock out_en ref_lost reg_rdata[*]}]
# Its REF-side count is the only register on REFB's falling edge that rstn resets (edge_ext's leave reset
# on run, a REFB flop): the count's value after reset is free (the synchroniser leaves reset as if it had
# just moved, and the watchdog reads moves only), so its release near REF's edge, costing or gaining a
# count, is harmless: a false path (the synthesized netlist's recovery check read -1693 ps against the
# SDC's rstn input delay, run build/flow, 22 Dec).
set_false_path -from [get_ports rstn] -fall_to [get_clocks refb]

# Reset leaves the DIVR-clocked counts at any phase of DIVR: each count starts from zero, where only its
# bit 0 moves at the first edge, so a release near a DIVR edge costs one count, which the counts'
# differences take up (edge_ext's counts leave reset on run, from a REFB flop, timed above in lock).
set_false_path -from [get_ports rstn] -to [get_clocks divr]

# Timing is judged with a 5 % derate (architecture, how each row is measured): the flow repairs with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- inputs ----
# The TDC word: each bit from a sense-amplifier flop clocked by DIVR (by REF in calibration, the same
# phase): its clock-to-Q and the route into the logic, 150 ps at most (the flop resolves within the DIVR
# pulse; the set/reset latch drives 1- and 2-fin devices, so a 2-fin inverter drives the port), 20 ps
# at least.
set q_in [get_ports {q_tdc[*]}]
set_input_delay -max 150 -clock divr $q_in
set_input_delay -min 20 -clock divr $q_in
set_driving_cell -lib_cell INVxp67_ASAP7_75t_L -pin Y $q_in

# The register port and reset, synchronous to REFB from the SoC: a quarter period for the SoC's launching
# flop and its route (the read data is combinational from the address, so an address-to-data path holds
# half the period between the SoC's two quarters).
set soc_in [get_ports {reg_we reg_addr[*] reg_wdata[*] rstn}]
set_input_delay -max 1000 -clock refb $soc_in
set_input_delay -min 50 -clock refb $soc_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $soc_in

# REFB from refbuf's output stage, DIVR from retime's (4- and 3-fin devices): an INVx1-sized driver.
set_driving_cell -lib_cell INVx1_ASAP7_75t_L -pin Y [get_ports {refb divr}]

# ---- outputs ----
# Codes to the transistor code buffers (spice/adpll.sp): each must settle within 700 ps of REFB's edge at
# the logic's port: the clock tree's insertion (about 330 ps at the slow corner), the code register's
# clock-to-output into its route, and the output buffer. The loop is sized at half a period of latency
# (architecture section 3); 700 ps more moves the sampled loop's bandwidth from 5.01 to 5.12 MHz and its
# peaking from 0.751 to 0.759 dB (G = 0.10, b = a G / 8: the loop equation with the added delay), 400 ps
# moves them to 5.07 MHz and 0.756 dB. Each load is the
# buffer's input gate, fi fins of each type (spice/adpll.sp; nsel, cal and out_en at the default 2) at 0.107 fF a fin (the kit's INVx1 Liberty input, 0.643 fF
# over 6 fins), plus 2 fF of route from the logic's edge to the buffer row.
set codes [get_ports {band[*] icode[*] pcode[*] nsel[*] cal out_en}]
set_output_delay -max [expr {4000 - 700}] -clock refb $codes
set_output_delay -min 0 -clock refb $codes
set_load 2.4  [get_ports {band[0]}]
set_load 2.9  [get_ports {band[1]}]
set_load 3.7  [get_ports {band[2]}]
set_load 5.4  [get_ports {band[3]}]
set_load 8.8  [get_ports {band[4]}]
set_load 15.7 [get_ports {band[5]}]
set_load 2.2  [get_ports {icode[0] icode[1] icode[2] pcode[0] pcode[1] pcode[2] pcode[3]}]
set_load 2.4  [get_ports {icode[3] icode[4] pcode[4] nsel[*] cal out_en}]
set_load 2.6  [get_ports {icode[5]}]
set_load 3.1  [get_ports {icode[6]}]

# Status and observation to the SoC, sampled on REFB: a quarter period for the SoC's route and its
# capturing flop's setup.
set soc_out [get_ports {reg_rdata[*] lock cal_fail ref_lost e_q[*] q_q[*] sat_q state[*]}]
set_output_delay -max 1000 -clock refb $soc_out
set_output_delay -min 0 -clock refb $soc_out
set_load 4 $soc_out
