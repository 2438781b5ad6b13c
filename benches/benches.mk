# Bench targets beside sign-off: the TDC's full ramp on one mismatch seed, and the margins target.
.PHONY: tdc-ramp-seed margins

# ---- margins (benches/margins.py): the benches that bear on range, TDC step, spur, bandwidth, jitter,
# supply pushing and output duty (dco, tdc, tdc_mismatch, div, model, loop) at every corner with every
# wire load doubled (signoff sim ... --at wire=0.3e-15, runs in build/margins/), beside the nominal
# figures of the last `signoff run` (MARGINS_NOMINAL=run makes nominal runs too); writes docs/margins.md.
# MARGINS_JOBS ngspice runs at once, the loop bench counting two: about 330 CPU minutes in all (the three
# loops about 160), so about an hour at 6 on a quiet 8-core machine; twice that with MARGINS_NOMINAL=run.
MARGINS_JOBS ?= 6
MARGINS_NOMINAL ?= build/signoff/adpll/report.json
margins: build
	$(PYTHON) benches/margins.py --jobs $(MARGINS_JOBS) --nominal $(MARGINS_NOMINAL)

# ---- tdc-ramp-seed: the mismatch bench's sum against the full ramp, one draw at tt ----
# Draw RAMP_DRAW (of SIGNOFF_SEED, 1 when unset) of bench tdc_mismatch: the bench's own runs (the edge run
# and the flop scans) give each flop's threshold as crossing + offset/slew - clock arrival; then the full
# ramp of the tdc bench's kind on the same delvtrand draw (REF-to-DIVR time stepped by a quarter of the step
# through the whole line, then three more times inside each flop's bracket; two interleaved runs side by
# side each time, each opening with four lead-in cycles it does not read) brackets each flop's threshold. Prints both per flop and per bin, and fails when an edge of
# the bench's sum lies further from the ramp's than half the ramp's widest bracket plus half the bench's
# own bracket (after the shift common to all flops, which no DNL sees). Schematic, leaf cells netlisted from
# cells/; two ngspice runs at once.
RAMP_DRAW ?= 0
RAMP_OUT ?= build/runs/tdc_ramp_seed_tt
tdc-ramp-seed: setup netlists
	$(PYTHON) benches/tdc_mismatch.py --corner tt --ramp-seed $(RAMP_DRAW) --out $(RAMP_OUT)
