Cases of the second review of the plan
======================================

Four cases were raised against the plan by reading it. Each was checked by the shortest run that
could show it; where it held, it is entered here in brief with what the project did about it. The
project's review table of the first review is ``docs/review.md``.

1. DIV sampled on its edge at an untested N
-------------------------------------------

Held for the plan: a four-cell divider's output delay from the DCO edge grows with the cells it passes
and doubles from ff to ss, so one retiming flop could meet DIV's edge at some N. Fixed at the cause:
DIV is the first 2/3 cell's modulus output, switched by the DCO's edge through one flop, so its delay
from that edge is one cell's whatever N is; the retime flop samples on the DCO's falling edge (delayed
by two inverters). The div bench measures the retime flop's setup and hold margins at N = 16, 22 and 26
at every corner; they stand as the project's own rows ``retime_setup_margin`` and
``retime_hold_margin`` in ``signoff/adpll.toml``.

2. The band step aliases when measured by CAL drift
---------------------------------------------------

Held for the plan by arithmetic: at 6.5 GHz a 2.7 % band step moves the CAL snapshots by 0.70 of a DCO
period a reference cycle, which unwraps to -0.30 and gives the band step in I codes with the wrong
sign. The band hand-over and the calibration are not built yet. The rule for them: measure the step
differentially (step BAND up and I down by the nominal amount together, then correct from the small
residual drift), and test the hand-over in both directions at N = 26. The case stands in
``signoff/pending`` (``handover_band_step_alias``).

3. REF's falling edge in the line reads as late
-----------------------------------------------

Held for the plan: with DIVR nearly half a reference period early, REF's falling edge is in the line,
the first taps read 0 and later ones 1, and a ones count reads "late". Fixed in the decoder: if the
first tap reads 0 the error is -16 whatever the later taps hold (``rtl/tdc_decode.sv``); the RTL test
puts the falling edge at every tap from 1 to 31 and checks -16. The sweep of cold start over initial
phases needs the sequencer and the model, not built yet: it stands in ``signoff/pending``
(``coldstart_phase_sweep``).

4. Q reaches the code registers unsynchronised in acquisition
-------------------------------------------------------------

Held for the plan: in acquisition DIVR may cross REFB's edge, and the TDC word then changes while the
registers it feeds combinationally are clocked. The acquisition gear and the sequencer are not built
yet; in the loop built now the error is only used in the linear range, with DIVR near REF's rise. The
rule for the acquisition gear: pass Q's saturation flags through two REFB flops and act on those, and
enable the combinational word only once they show REF's edge inside the line. The case stands in
``signoff/pending`` (``acquisition_q_synchroniser``).
