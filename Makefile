# ADPLL core clock IP: build and run.
#   make        runs the closed loop on transistors at the typical corner and draws the lock transient
#   make test   what CI runs: builds everything from source, runs the tests, then signoff run whole
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR := /tmp

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
SYMBOLS  := $(wildcard cells/*.sym) cells/xschemrc

.PHONY: all setup netlists build test test-evt loop loop-full behav dualpath clean
all: loop

# Python packages the benches import (numpy, scipy, matplotlib), installed where missing.
setup:
	@$(PYTHON) -c 'import numpy, scipy, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy scipy matplotlib

netlists: $(NETLISTS)

# xschem exits 0 with a missing symbol, so its netlist is read for the mark it leaves.
build/xschem/%.spice: cells/%.sch $(SYMBOLS)
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile cells/xschemrc \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@if grep -q 'IS MISSING' $@ || ! grep -q '^\.subckt $* ' $@ || grep -q ' net[0-9]' $@; then \
	  echo "netlist of $* is broken (a missing symbol or a floating pin): see $@"; rm -f $@; exit 1; fi

include rtl/logic.mk
include model/model.mk
include budget/budget.mk
include benches/benches.mk

build: setup netlists cosim model

# The event-driven oscillator, divider and retime of the settling run against the model's equation.
test-evt:
	$(PYTHON) tests/check_evt.py

# The tests: the RTL test, the logic's lock-step equivalence with the logic as landed before its timing
# restructure, the co-simulation smoke run, the event-driven model's check, the real-number block models
# against their equations, the jitter budget on known spectra, then the sign-off run, whole.
# signoff starts bench runs in the rows' order (the specification's, then the project's own); there are 27
# runs (tdc_thresholds' 4, then the clock gate's 3, last among the project's), so -j 25 starts all but two
# of the clock gate's runs (1.6 CPU minutes each) at once on the 8 cores: with -j 20 the last ones waited for
# free slots, and tdc_thresholds (12 to 20 CPU minutes a run) then ran on after the rest (CI's run of commit
# 194384e).
# The build and the checks before the sign-off run go four at a time (each check's output kept together):
# alone one after another they took 3.3 minutes of CI's hour.
CHECKS := test-rtl test-equiv cosim-smoke test-evt test-model test-budget
test:
	$(MAKE) --no-print-directory -j 4 -O build
	$(MAKE) --no-print-directory -j 4 -O $(CHECKS)
	signoff run -j 25 signoff/adpll.toml
	@echo "--- signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# The closed loop on transistors at tt, and its lock transient; while the whole deck runs, a progress line
# every 4 reference cycles (benches/loop.py --help).
loop: build
	$(PYTHON) benches/loop.py --corner tt --full --out build/runs/loop_tt
	$(PYTHON) benches/plot_loop.py build/runs/loop_tt docs/lock_transient_tt.png \
	  "Lock transient at tt, 6.5 GHz, transistor loop (schematic): make loop"

# The behavioural loop (never a sign-off deck): every analog block a stand-in of model/behav_blocks.sp.
behav: build
	$(PYTHON) benches/loop.py --corner tt --full --behavioural all --out build/runs/behav_tt

# The dual path at work: the integral code preset 4 codes off (26 P codes) and the integrator holding
# the rest, beyond the limiter: P rides the limiter, q steps I back, P comes inside it with I held.
dualpath: build
	$(PYTHON) benches/loop.py --corner tt --full --i-offset 4 --step 0 --held 8 --out build/runs/dualpath_tt
	$(PYTHON) benches/plot_loop.py build/runs/dualpath_tt docs/dual_path_tt.png \
	  "Dual path at tt, transistor loop (schematic): make dualpath"

clean:
	rm -rf build

# The logic through the stock ORFS flow (flow/config.mk, flow/constraint.sdc): setup and hold slack at the
# slow and fast Liberty corners, route violations, cells, area and power; the routed netlist, LEF abstract
# and Liberty timing models in build/flow; docs/logic_layout.png (the flow's own picture, scaled).
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py --png docs/logic_layout.png

# The whole transistor loop at another corner, by hand (over an hour a corner): make loop-full CORNER=ss
CORNER ?= ss
loop-full: build
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --out build/runs/loop_$(CORNER)

# The code buffers across a carry (design review R20): each BAND, I and P bit's crossing and the skew at
# tt, ss and ff, and the whole transistor deck at tt stepped across BAND 31 -> 32 and 47 -> 48 and back,
# its phase hit in TDC steps; each with every buffer at one size and with the sizes of spice/adpll.sp.
.PHONY: carry
carry: setup netlists
	$(PYTHON) benches/carry.py --out build/carry

# The logic bench (signoff's bench logic, benches/logic.py): the shipped logic closed around the real-number
# model in Verilator with the stated block parameters of the ss and ff extremes (tests/cases/model_params_ss.txt,
# _ff.txt), every case of benches/logic_bench.sv at both, then the reset test; prints a line per case,
# failures, reset_unknowns and its wall time. Runs in build/logicbench/.
.PHONY: logic-bench
logic-bench:
	$(PYTHON) benches/logic.py
