# The loop's logic: co-simulation library, RTL tests, smoke deck, reset test and synthesis checks.
# Included by the project's Makefile; every path is from the project's root.
#
#   make cosim           build/logic/adpll_cosim.so for ngspice's d_cosim (Verilator, built by vlnggen)
#   make test-rtl        the RTL test in Verilator; last line "N passed, M failed", non-zero on a failure
#   make test-rtl-icarus the same test in Icarus
#   make cosim-smoke     tests/cases/logic_cosim_smoke.sp: the wrapper's boot writes and warm start through
#                        d_cosim, P and I responding
#   make reset-test      tests/rtl/tb_reset.sv in Icarus: reset with every input unknown or random; prints
#                        reset_unknowns (output bits X or Z after reset), non-zero when any
#   make logic-synth     yosys read_slang + synth of adpll_logic: fails on a latch, records the cell count
#   make test-gate       the RTL test on yosys's synthesised netlist
#   make logic-lint      Verilator's lint, every warning on
#   make test-equiv      tests/rtl/tb_equiv.sv in Verilator: the logic in lock-step with the logic as it
#                        landed before the timing restructure (tests/cases/ref_rtl/); last line
#                        "N compared, M mismatches", non-zero when M > 0
#
# The filter's gains are registers (rtl/regs.sv, reset values from the tt operating codes; rtl/dlf.sv
# gives the arithmetic) set at run time by the register port or the calibration: no build parameter.

include rtl/files.mk
LOGIC_COSIM := $(LOGIC_CORE) rtl/adpll_cosim.sv
LOGIC_TB    := tests/rtl/tb_logic.sv
LOGIC_DIR   := build/logic

# ngspice's scripts (vlnggen and the d_cosim shim sources it compiles in).
NGSPICE_SCRIPTS ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts /usr/share/ngspice/scripts))

.PHONY: cosim test-rtl test-rtl-icarus cosim-smoke logic-synth logic-lint test-gate reset-test test-equiv

# ---- the d_cosim shim, patched ----
# ngspice 45's verilator_shim.cpp sets and reads port bits by shifting an int: a port wider than 64 bits
# (din, 131 bits: Verilator's VlWide) does not compile, and bits 32 and above of a 33..64-bit port
# (dout, 35 bits) read the wrong bit. It also frees the Verilator context at the end of setup while the
# model still uses it, and it gives the model neither the simulator's time (without --timing) nor the
# .model card's sim_args. The copy here takes bit access through width-aware helpers, keeps the context,
# sets the context's time from d_cosim's before each evaluation and hands sim_args to the context as its
# command line (plusargs: the wrapper's progress display); vlnggen finds it first on the sourcepath set
# in the build folder's .spiceinit.
define LOGIC_VL_BITS
/* Bit access for Verilator ports of any width (written by rtl/logic.mk). */
#include <cstddef>
template <typename T> static inline void vl_put_bit(T &v, unsigned b, bool x)
{
    if (x) v |= (T)((T)1 << b); else v &= (T)~((T)1 << b);
}
template <std::size_t N> static inline void vl_put_bit(VlWide<N> &v, unsigned b, bool x)
{
    if (x) v[b / 32] |= (1u << (b % 32)); else v[b / 32] &= ~(1u << (b % 32));
}
template <typename T> static inline bool vl_get_bit(const T &v, unsigned b)
{
    return (v >> b) & 1;
}
template <std::size_t N> static inline bool vl_get_bit(const VlWide<N> &v, unsigned b)
{
    return (v[b / 32] >> (b % 32)) & 1;
}
endef

$(LOGIC_DIR)/shim:
	mkdir -p $@

# (a recipe is expanded whole before it runs, so the header has a rule of its own, after the folder)
$(LOGIC_DIR)/shim/vl_bits.h: rtl/logic.mk | $(LOGIC_DIR)/shim
	$(file >$@,$(LOGIC_VL_BITS))

$(LOGIC_DIR)/shim/verilator_shim.cpp: $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp $(LOGIC_DIR)/shim/vl_bits.h
	ln -sfn $(NGSPICE_SCRIPTS)/src/ngspice $(LOGIC_DIR)/shim/ngspice
	cp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(LOGIC_DIR)/shim/
	sed -e 's/#define VL_DATA(size, name, msb, lsb)/#define VL_DATA(size, name, msb, lsb, ...)/' \
	    -e 's/topp->name = val ? 1 : 0;/vl_put_bit(topp->name, 0, val);/' \
	    -e 's/topp->name |= (1 << (msb - index));/vl_put_bit(topp->name, msb - index, 1);/' \
	    -e 's/topp->name | (1 << (msb - index));/vl_put_bit(topp->name, msb - index, 1);/' \
	    -e 's/topp->name &= ~(1 << (msb - index));/vl_put_bit(topp->name, msb - index, 0);/' \
	    -e 's/if (topp->name & (1 << i))/if (vl_get_bit(topp->name, i))/' \
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;\n    contextp->commandArgs((int)pinfo->sim_argc, const_cast<const char **>(pinfo->sim_argv));/' \
	    -e 's/^    topp->eval();$$/    topp->contextp()->time((uint64_t)(pinfo->vtime \/ pow(10, topp->contextp()->timeprecision()) + 0.5));\n    topp->eval();/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    -e 's/#include "Vlng.h"/#include "Vlng.h"\n#include "vl_bits.h"/' \
	    $< > $@.tmp
	@if grep -q '1 << (msb - index)\|1 << i)\|unique_ptr<VerilatedContext>' $@.tmp || \
	  [ $$(grep -c 'commandArgs\|time((uint64_t)(pinfo->vtime' $@.tmp) -ne 2 ]; then \
	  echo "the d_cosim shim changed: rtl/logic.mk's patch no longer applies"; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@

# ---- the co-simulation library ----
# vlnggen names its output after a .v file; the sources are .sv, so it writes ".so", renamed here.
# No -march=native anywhere (gcc 12.2 miscompiles under it on some hosts): the build log is checked.
# ngspice's control language lowercases every word, quoted or not, so vlnggen's sourcepath names the
# patched shim relative to its folder (an absolute path with a capital letter missed it, and the stock
# shim was compiled); the build log is checked for the patched one.
cosim: $(LOGIC_DIR)/adpll_cosim.so

$(LOGIC_DIR)/adpll_cosim.so: $(LOGIC_COSIM) $(LOGIC_DIR)/shim/verilator_shim.cpp rtl/logic.mk
	rm -rf $(LOGIC_DIR)/vlnggen && mkdir -p $(LOGIC_DIR)/vlnggen
	printf 'set sourcepath = ( %s %s )\n' ../shim $(NGSPICE_SCRIPTS) \
	  > $(LOGIC_DIR)/vlnggen/.spiceinit
	cd $(LOGIC_DIR)/vlnggen && ngspice vlnggen -- --top-module adpll_cosim \
	  -Wno-fatal $(abspath $(LOGIC_COSIM)) > vlnggen.log 2>&1
	@if grep -q 'march=native' $(LOGIC_DIR)/vlnggen/vlnggen.log; then \
	  echo "-march=native in the cosim build"; exit 1; fi
	@if ! grep -q '\.\./shim/verilator_shim\.cpp' $(LOGIC_DIR)/vlnggen/vlnggen.log; then \
	  echo "the cosim build did not compile the patched shim ($(LOGIC_DIR)/shim)"; exit 1; fi
	@if [ ! -f $(LOGIC_DIR)/vlnggen/.so ]; then \
	  echo "vlnggen failed: see $(LOGIC_DIR)/vlnggen/vlnggen.log"; tail -20 $(LOGIC_DIR)/vlnggen/vlnggen.log; exit 1; fi
	mv $(LOGIC_DIR)/vlnggen/.so $@

# ---- RTL test ----
# Verilator builds with two jobs at most (the machine's cores are shared).
$(LOGIC_DIR)/tb/tb_logic: $(LOGIC_COSIM) $(LOGIC_TB) rtl/logic.mk
	@mkdir -p $(LOGIC_DIR)/tb
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD \
	  --top-module tb_logic -Mdir $(LOGIC_DIR)/tb -o tb_logic \
	  $(LOGIC_COSIM) $(LOGIC_TB) > $(LOGIC_DIR)/tb/build.log 2>&1 \
	  || { tail -20 $(LOGIC_DIR)/tb/build.log; exit 1; }

test-rtl: $(LOGIC_DIR)/tb/tb_logic
	@$(LOGIC_DIR)/tb/tb_logic +verilator+quiet > $(LOGIC_DIR)/test-rtl.log 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/test-rtl.log; \
	  tail -n 1 $(LOGIC_DIR)/test-rtl.log | grep -qx '[0-9]* passed, 0 failed' && [ $$rc -eq 0 ]

$(LOGIC_DIR)/tb/tb_logic.vvp: $(LOGIC_COSIM) $(LOGIC_TB) rtl/logic.mk
	@mkdir -p $(LOGIC_DIR)/tb
	iverilog -g2012 -s tb_logic -o $@ $(LOGIC_COSIM) $(LOGIC_TB) 2>&1 | grep -v 'sorry: constant selects' || true
	@test -f $@

test-rtl-icarus: $(LOGIC_DIR)/tb/tb_logic.vvp
	@vvp -n $< > $(LOGIC_DIR)/test-rtl-icarus.log 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/test-rtl-icarus.log; \
	  tail -n 1 $(LOGIC_DIR)/test-rtl-icarus.log | grep -qx '[0-9]* passed, 0 failed' && [ $$rc -eq 0 ]

# ---- smoke test through ngspice ----
cosim-smoke: $(LOGIC_DIR)/adpll_cosim.so tests/cases/logic_cosim_smoke.sp
	@ngspice -b tests/cases/logic_cosim_smoke.sp > $(LOGIC_DIR)/cosim-smoke.log 2>&1; \
	  grep '^smoke_' $(LOGIC_DIR)/cosim-smoke.log; \
	  grep -qx 'smoke_pass = 1' $(LOGIC_DIR)/cosim-smoke.log

# ---- reset test (Icarus: its X values are what the test reads) ----
$(LOGIC_DIR)/tb/tb_reset.vvp: $(LOGIC_CORE) tests/rtl/tb_reset.sv rtl/logic.mk
	@mkdir -p $(LOGIC_DIR)/tb
	iverilog -g2012 -s tb_reset -o $@ $(LOGIC_CORE) tests/rtl/tb_reset.sv 2>&1 | grep -v 'sorry: constant selects' || true
	@test -f $@

reset-test: $(LOGIC_DIR)/tb/tb_reset.vvp
	@vvp -n $< > $(LOGIC_DIR)/reset-test.log 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/reset-test.log; \
	  grep -qx 'reset_unknowns = 0' $(LOGIC_DIR)/reset-test.log && [ $$rc -eq 0 ]

# ---- synthesis check (no latch) ----
logic-synth: $(LOGIC_CORE)
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp TERM=dumb yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang $(LOGIC_CORE) --top adpll_logic; \
	  synth -top adpll_logic; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  tee -o $(LOGIC_DIR)/synth-stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_DIR)/synth-stat.txt | head -1

logic-lint:
	verilator --lint-only -Wall --top-module adpll_cosim $(LOGIC_COSIM)

# ---- the same RTL test on yosys's synthesised logic (gate-level netlist of yosys's own cells) ----
# Shows that synthesis reads the design as the simulators do (signed arithmetic, resets).
$(LOGIC_DIR)/gate/adpll_logic_gl.v: $(LOGIC_CORE)
	@mkdir -p $(LOGIC_DIR)/gate
	TMPDIR=/tmp TERM=dumb yosys -q -l $(LOGIC_DIR)/gate/synth.log -p "read_slang $(LOGIC_CORE) --top adpll_logic; \
	  synth -top adpll_logic; write_verilog -noattr $@"

test-gate: $(LOGIC_DIR)/gate/adpll_logic_gl.v $(LOGIC_TB) rtl/adpll_cosim.sv
	iverilog -g2012 -DGATE -s tb_logic -o $(LOGIC_DIR)/gate/tb_gl.vvp $< rtl/adpll_cosim.sv $(LOGIC_TB) \
	  2>&1 | grep -v 'sorry: constant selects' || true
	@vvp -n $(LOGIC_DIR)/gate/tb_gl.vvp > $(LOGIC_DIR)/test-gate.log 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/test-gate.log; \
	  tail -n 1 $(LOGIC_DIR)/test-gate.log | grep -qx '[0-9]* passed, 0 failed' && [ $$rc -eq 0 ]

# ---- lock-step equivalence with the reference logic (the sources before the timing restructure) ----
REF_RTL := $(wildcard tests/cases/ref_rtl/*.sv)
$(LOGIC_DIR)/equiv/Vtb_equiv: $(LOGIC_CORE) $(REF_RTL) tests/rtl/tb_equiv.sv tests/rtl/ref_prefix.py rtl/logic.mk
	@rm -rf $(LOGIC_DIR)/equiv && mkdir -p $(LOGIC_DIR)/equiv
	$(PYTHON) tests/rtl/ref_prefix.py tests/cases/ref_rtl $(LOGIC_DIR)/equiv/ref > $(LOGIC_DIR)/equiv/ref_files
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD -Wno-MULTITOP \
	  --top-module tb_equiv -Mdir $(LOGIC_DIR)/equiv -o Vtb_equiv \
	  $(LOGIC_CORE) $$(cat $(LOGIC_DIR)/equiv/ref_files) tests/rtl/tb_equiv.sv > $(LOGIC_DIR)/equiv/build.log 2>&1 \
	  || { tail -20 $(LOGIC_DIR)/equiv/build.log; exit 1; }

test-equiv: $(LOGIC_DIR)/equiv/Vtb_equiv
	@$< +verilator+quiet > $(LOGIC_DIR)/test-equiv.log 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/test-equiv.log; \
	  tail -n 1 $(LOGIC_DIR)/test-equiv.log | grep -qx '[0-9]* compared, 0 mismatches' && [ $$rc -eq 0 ]
