# DIVR at its fastest, for the DIVR-clocked counters' own paths (ASAP7: ps); read by flow/flow.py's sign-off
# timing after flow/constraint.sdc, once the clock tree is built.
# During band search the DCO may run at its top (dco_high_end at ff, 18.99 GHz, CI's run of commit
# d778211) over N = 16: 1.19 GHz (842 ps).
create_clock -name divr_fast -period 800 -add [get_ports divr]
set_clock_groups -logically_exclusive -group divr -group divr_fast
set_false_path -from [get_clocks divr_fast] -to [get_clocks refb]
set_false_path -from [get_clocks refb] -to [get_clocks divr_fast]
set_false_path -from [get_ports rstn] -to [get_clocks divr_fast]

