# The loop's logic: co-simulation library, RTL test, smoke deck and synthesis check.
# Included by the project's Makefile; every path is from the project's root.
#
#   make cosim          build/logic/adpll_cosim.so for ngspice's d_cosim (Verilator, built by vlnggen)
#   make test-rtl       the RTL test in Verilator; last line "N passed, M failed", non-zero on a failure
#   make test-rtl-icarus the same test in Icarus
#   make cosim-smoke    tests/cases/logic_cosim_smoke.sp: P and I respond through d_cosim
#   make logic-synth    yosys read_slang + synth of adpll_core: fails on a latch, records the cell count
#
# Filter gains (P codes per TDC code), set for a loop gain G = 0.10 at the typical corner (design review
# R1) from the steps at the loop's operating codes (design review R16): the proportional and integral
# steps kp = 0.904 MHz and ki = 6.37 MHz at band 47, I = 67 (the loop bench's own DCO sweep at tt,
# schematic, run sweep_tt of 20 Dec: `benches/loop.py --corner tt --sweep-only`) and the TDC step
# D = 7.52 ps (tdc bench, tt, schematic):
#   a = G D f^2 / (N kp) = 1.35 (f = 6.5 GHz, N = 26),  b = a G / 8 = 0.0169,  KI_KP = ki / kp = 7.04.
# The first cut took kp and ki at the bank's end (0.968 and 6.37 MHz: a = 1.25, KI_KP = 6.6), which left
# the tt loop at G = 0.093 and its give-back 6 % short (design review R16, R23).
# Override on the command line, e.g. make cosim LOGIC_A=1.12.
LOGIC_A     ?= 1.35
LOGIC_B     ?= 0.0169
LOGIC_KI_KP ?= 7.04
LOGIC_GAINS := -GA=$(LOGIC_A) -GB=$(LOGIC_B) -GKI_KP=$(LOGIC_KI_KP)

LOGIC_CORE  := rtl/tdc_decode.sv rtl/edge_ext.sv rtl/dlf.sv rtl/dualpath.sv rtl/adpll_core.sv
LOGIC_COSIM := $(LOGIC_CORE) rtl/adpll_cosim.sv
LOGIC_TB    := tests/rtl/tb_logic.sv
LOGIC_DIR   := build/logic

# ngspice's scripts (vlnggen and the d_cosim shim sources it compiles in).
NGSPICE_SCRIPTS ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts /usr/share/ngspice/scripts))

# Verilator is told the gains on every build, so a change of gains rebuilds.
LOGIC_STAMP := $(LOGIC_DIR)/gains-$(LOGIC_A)-$(LOGIC_B)-$(LOGIC_KI_KP).stamp

.PHONY: cosim test-rtl test-rtl-icarus cosim-smoke logic-synth logic-lint

$(LOGIC_STAMP):
	@mkdir -p $(LOGIC_DIR)
	@rm -f $(LOGIC_DIR)/gains-*.stamp
	@touch $@

# ---- the d_cosim shim, patched ----
# ngspice 45's verilator_shim.cpp sets and reads port bits by shifting an int: a port wider than 64 bits
# (din, 74 bits: Verilator's VlWide) does not compile, and bits 32 and above of a 33..64-bit port
# (dout, 33 bits) read the wrong bit. It also frees the Verilator context at the end of setup while the
# model still uses it. The copy here takes bit access through width-aware helpers and keeps the
# context; vlnggen finds it first on the sourcepath set in the build folder's .spiceinit.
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
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    -e 's/#include "Vlng.h"/#include "Vlng.h"\n#include "vl_bits.h"/' \
	    $< > $@.tmp
	@if grep -q '1 << (msb - index)\|1 << i)\|unique_ptr<VerilatedContext>' $@.tmp; then \
	  echo "the d_cosim shim changed: rtl/logic.mk's patch no longer applies"; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@

# ---- the co-simulation library ----
# vlnggen names its output after a .v file; the sources are .sv, so it writes ".so", renamed here.
# No -march=native anywhere (gcc 12.2 miscompiles under it on some hosts): the build log is checked.
cosim: $(LOGIC_DIR)/adpll_cosim.so

$(LOGIC_DIR)/adpll_cosim.so: $(LOGIC_COSIM) $(LOGIC_DIR)/shim/verilator_shim.cpp $(LOGIC_STAMP) rtl/logic.mk
	rm -rf $(LOGIC_DIR)/vlnggen && mkdir -p $(LOGIC_DIR)/vlnggen
	printf 'set sourcepath = ( %s %s )\n' $(CURDIR)/$(LOGIC_DIR)/shim $(NGSPICE_SCRIPTS) \
	  > $(LOGIC_DIR)/vlnggen/.spiceinit
	cd $(LOGIC_DIR)/vlnggen && ngspice vlnggen -- --top-module adpll_cosim $(LOGIC_GAINS) \
	  -Wno-fatal $(abspath $(LOGIC_COSIM)) > vlnggen.log 2>&1
	@if grep -q 'march=native' $(LOGIC_DIR)/vlnggen/vlnggen.log; then \
	  echo "-march=native in the cosim build"; exit 1; fi
	@if [ ! -f $(LOGIC_DIR)/vlnggen/.so ]; then \
	  echo "vlnggen failed: see $(LOGIC_DIR)/vlnggen/vlnggen.log"; tail -20 $(LOGIC_DIR)/vlnggen/vlnggen.log; exit 1; fi
	mv $(LOGIC_DIR)/vlnggen/.so $@

# ---- RTL test ----
$(LOGIC_DIR)/tb/tb_logic: $(LOGIC_COSIM) $(LOGIC_TB) $(LOGIC_STAMP) rtl/logic.mk
	@mkdir -p $(LOGIC_DIR)/tb
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD \
	  --top-module tb_logic $(LOGIC_GAINS) -Mdir $(LOGIC_DIR)/tb -o tb_logic \
	  $(LOGIC_COSIM) $(LOGIC_TB) > $(LOGIC_DIR)/tb/build.log 2>&1 \
	  || { tail -20 $(LOGIC_DIR)/tb/build.log; exit 1; }

test-rtl: $(LOGIC_DIR)/tb/tb_logic
	@$(LOGIC_DIR)/tb/tb_logic +verilator+quiet > $(LOGIC_DIR)/test-rtl.log 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/test-rtl.log; \
	  tail -n 1 $(LOGIC_DIR)/test-rtl.log | grep -qx '[0-9]* passed, 0 failed' && [ $$rc -eq 0 ]

$(LOGIC_DIR)/tb/tb_logic.vvp: $(LOGIC_COSIM) $(LOGIC_TB) $(LOGIC_STAMP) rtl/logic.mk
	@mkdir -p $(LOGIC_DIR)/tb
	iverilog -g2012 -s tb_logic -Ptb_logic.A=$(LOGIC_A) -Ptb_logic.B=$(LOGIC_B) \
	  -Ptb_logic.KI_KP=$(LOGIC_KI_KP) -o $@ $(LOGIC_COSIM) $(LOGIC_TB) 2>&1 | grep -v '^.*sorry: constant selects' || true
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

# ---- synthesis check (no latch) ----
logic-synth: $(LOGIC_CORE)
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp TERM=dumb yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang $(LOGIC_CORE) --top adpll_core; \
	  synth -top adpll_core; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  tee -o $(LOGIC_DIR)/synth-stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_DIR)/synth-stat.txt | head -1

logic-lint:
	verilator --lint-only -Wall --top-module adpll_cosim $(LOGIC_COSIM)

# ---- the same RTL test on yosys's synthesised core (gate-level netlist of yosys's own cells) ----
# Shows that synthesis reads the design as the simulators do (real parameters, signed arithmetic).
# The gains are fixed in the netlist; the wrapper's parameter override is taken out for it.
.PHONY: test-gate
$(LOGIC_DIR)/gate/adpll_core_gl.v: $(LOGIC_CORE) $(LOGIC_STAMP)
	@mkdir -p $(LOGIC_DIR)/gate
	TMPDIR=/tmp TERM=dumb yosys -q -l $(LOGIC_DIR)/gate/synth.log -p "read_slang $(LOGIC_CORE) --top adpll_core \
	  -G A=$(LOGIC_A) -G B=$(LOGIC_B) -G KI_KP=$(LOGIC_KI_KP); synth -top adpll_core; write_verilog -noattr $@"

test-gate: $(LOGIC_DIR)/gate/adpll_core_gl.v $(LOGIC_TB)
	sed 's/adpll_core #(.A(A), .B(B), .KI_KP(KI_KP)) u_core/adpll_core u_core/' rtl/adpll_cosim.sv \
	  > $(LOGIC_DIR)/gate/adpll_cosim_gl.sv
	iverilog -g2012 -DGATE -s tb_logic -Ptb_logic.A=$(LOGIC_A) -Ptb_logic.B=$(LOGIC_B) \
	  -Ptb_logic.KI_KP=$(LOGIC_KI_KP) -o $(LOGIC_DIR)/gate/tb_gl.vvp $< \
	  $(LOGIC_DIR)/gate/adpll_cosim_gl.sv $(LOGIC_TB) 2>&1 | grep -v 'sorry: constant selects' || true
	@vvp -n $(LOGIC_DIR)/gate/tb_gl.vvp > $(LOGIC_DIR)/test-gate.log 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/test-gate.log; \
	  tail -n 1 $(LOGIC_DIR)/test-gate.log | grep -qx '[0-9]* passed, 0 failed' && [ $$rc -eq 0 ]
