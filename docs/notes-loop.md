## The loop, its benches and its runs (block loop)

Every figure here names its run. "Behavioural" runs use the stand-ins of `model/behav_blocks.sp` and are
steps of the design only; "schematic" runs use the transistor blocks (leaf cells netlisted from
cells/*.sch, wire loads of 0.15 fF a net, nothing extracted).

### The loop bench (benches/loop.py)

At its corner the bench (1) sweeps the DCO in the loop's own deck with its real next stages (divider,
retime flop, output buffer into 20 fF, and on OUTB the TDC's line-input mux with its first stage, which
is all that the TDC's DCO port reaches), the logic replaced by code sources through 1 kohm into the code
buffers: a binary search on the band at I = 64, then the integral code by secant steps, then P = 0 and
30 for the proportional step; the presets are that band and I, P = 15 and the integrator s for the
rest; (2) runs the whole deck held in its preset reset for 10.5 ns, for the divider's phase and the
TDC step (the slope of the line's tap crossings); (3) runs the whole deck again with REF placed so that
the first update reads a phase error of 12 TDC steps (mid-bin) and stops itself, from a control script,
once the error has stayed within 2 LSB for 16 cycles and 32 more are held, or after 60 unsettled cycles.
The held cycles give code_err_lsb (largest |e|), spur_dbc (the phase modulation of CLKOUT's edges at
250 MHz, as dBc of each sideband) and power_mw (the vdd source's power: every transistor block, the
bridges draw none).

### Design failures, each with its cause and fix

1. **The behavioural TDC's flops read unknown (Q at half the supply).** Cause: ngspice's names are
   case-blind, and the stand-in's inner digital nodes q0..q31 were its analog ports Q0..Q31.
   Fix: inner nodes dq0..dq31 (behavioural run, tt, 20 Dec).
2. **The codes reached the DCO 1 ns after REFB.** Cause: d_cosim's default delay is 1 ns (found by the
   logic's smoke deck), a quarter of a reference period on top of the half cycle the gain is sized for.
   Fix: `delay=1p` on the co-simulation model in the loop deck.
3. **The phase step at closure read 10 instead of 12 steps.** Cause: RSTN is released through two REFB
   flops, so the first update reads the DIVR edge two cycles after the first one past t_close; REF had
   been placed against the first. Fix: REF placed against the DIVR edge that the first update reads,
   at the middle of the bin (behavioural run: 12).
4. **The sweep found no frequency at band 0.** Cause: a measuring window of 1.2 to 3 ns holds too few
   edges of the slowest band (about 1.5 GHz at tt). Fix: edges from 0.8 ns, two or more.
5. **The transistor loop runs about 20 s a simulated nanosecond.** Cause: about 985 BSIM-CMG devices at
   about 9 us an evaluation (OSDI), 4 Newton iterations a time point, a time point every 3 ps: a fixed
   92-cycle run would take over 90 minutes at tt. Fix: the run stops itself once settled and held
   (the control script reads the logic's error between stops every 4 cycles), the sweep loads OUTB
   with the TDC's input mux and first stage only (the DCO port's real load) instead of the whole TDC
   (12 s a sweep point instead of 60 s), a 3 ps maximum step (50 steps a DCO cycle; 2 ps and 3 ps gave
   the same band frequency within 0.01 %).
6. **No DC operating point.** TSPC flops and the TDC's latches have none (found by the divider's and
   TDC's benches); every loop deck starts from `uic` with the supply ramped from zero in 100 ps.
