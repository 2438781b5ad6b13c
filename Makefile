# ADPLL core clock IP: build and run. `make` runs the loop at the typical corner and draws the lock
# transient; `make test` is what CI runs.
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR := /tmp

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
SYMBOLS  := $(wildcard cells/*.sym) cells/xschemrc

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem exits 0 with a missing symbol, so its netlist is read for the mark it leaves.
build/xschem/%.spice: cells/%.sch $(SYMBOLS)
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile cells/xschemrc \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@if grep -q 'IS MISSING' $@ || ! grep -q '^\.subckt $* ' $@; then \
	  echo "netlist of $* is broken: see $@"; rm -f $@; exit 1; fi

clean:
	rm -rf build
