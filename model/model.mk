# The loop's real-number model (model/*.sv): the block models around the shipped logic, built in Verilator.
# Included by the project's Makefile; every path is from the project's root.
#
#   make model       build/model/Vadpll_model (Verilator --binary --timing, two build jobs)
#   make test-model  the block models against their equations, without the logic
#
# Each run is one case of the driver (model/model_drv.sv), every block parameter from a parameter file
# (format: model/model_pkg.sv; benches/model_fit.py writes it at a corner, benches/model.py runs the cases):
#
#   cold start from reset, EN = 1 (band search, acquisition, calibration, lock), at N and a start phase of
#   REF (a fraction of its period); prints coldstart_us (first of 16 updates with |e| <= 2 in TRACK, from
#   the CTRL = EN edge), lock_rose, the calibration's results and the calibrated loop gain's error:
#     build/model/Vadpll_model +params=FILE +case=cold +n=26 +phase=0.25 [+tlimit_us=12] [+trace=1]
#   the closed loop's response after the cold start, REF phase modulated by sines of amp_lsb TDC steps
#   (least-squares fit of REF's and DIVR's phase at each frequency); prints a "resp" line per frequency,
#   bw_mhz, peak_db and the gain error:
#     build/model/Vadpll_model +params=FILE +case=resp +n=16 [+fm=1,2,3,4,5,6,8,10,15] [+amp_lsb=4]
#   the preset mode (codes, integrator and gains given, GAIN_OVR) started at the lock point, HELD cycles,
#   then REF later by STEP_LSB TDC steps for CYCLES more; prints a line per update from cycle 0 (the first
#   filter update): "cycle K t_ns T err_ps X err_lsb X divr_minus_ref_ps D e E p P i I q Q band B", err_ps
#   the DIVR-to-REF edge-time error (DIVR minus REF at the TDC's inputs, from the lock point; > 0: DIVR late):
#     build/model/Vadpll_model +params=FILE +case=step +n=26 +band=47 +i=67 +p=15 +s=-3.07 +a=1.35 \
#       +b=0.0169 +kikp=7.04 +kbi=27 +held=10 +step_lsb=12 +cycles=10
#   with +i=auto and +s=auto (or no +s) the model picks the integral code and integrator that put its own DCO
#   at N f_ref at that band (it starts in lock even where its band table and the transistor codes disagree).
#   +preset=1 with the same register plusargs makes cold and resp a warm start (resp at stated gains).
#
# The logic's modules are found by name (one module a file) in MODEL_RTL, rtl/ unless told.
MODEL_DIR := build/model
# MODEL_BLOCKS: the block models; MODEL_CORE: with the loop's top (adpll_model, for a bench of its own
# around the model, e.g. the logic bench); MODEL_SRC: with this driver.
MODEL_BLOCKS := model/model_pkg.sv model/ref_src_m.sv model/refbuf_m.sv model/tdc_m.sv model/dco_m.sv \
                model/div_m.sv model/retime_m.sv model/clkgate_m.sv
MODEL_CORE := $(MODEL_BLOCKS) model/adpll_model.sv
MODEL_SRC  := $(MODEL_CORE) model/model_drv.sv
MODEL_RTL ?= rtl

.PHONY: model

model: $(MODEL_DIR)/Vadpll_model

# No -march=native (gcc 12.2 miscompiles under it on some hosts): the build log is checked.
# -fno-life: Verilator 5.046's life-variable pass folds a counter that an `initial` block zeroes and
# another process increments into a constant (the TDC's saturated reads and the blocks' assertion
# reports read 0 in the driver's output without it).
$(MODEL_DIR)/Vadpll_model: $(MODEL_SRC) $(wildcard $(MODEL_RTL)/*.sv) model/model.mk
	@mkdir -p $(MODEL_DIR)
	rm -rf $(MODEL_DIR)/obj
	verilator --binary --timing --assert -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD -Wno-ZERODLY \
	  -fno-life --top-module model_drv -y $(MODEL_RTL) +libext+.sv -Mdir $(MODEL_DIR)/obj -o Vadpll_model \
	  $(MODEL_SRC) > $(MODEL_DIR)/build.log 2>&1 || { tail -30 $(MODEL_DIR)/build.log; exit 1; }
	@if grep -q 'march=native' $(MODEL_DIR)/build.log; then echo "-march=native in the model's build"; exit 1; fi
	cp $(MODEL_DIR)/obj/Vadpll_model $@

# The block models against their equations, without the logic (tests/cases/model_blocks_tb.sv); the last
# line of its log is "N passed, M failed".
.PHONY: test-model
$(MODEL_DIR)/blocks/Vmodel_blocks_tb: $(MODEL_BLOCKS) tests/cases/model_blocks_tb.sv model/model.mk
	@mkdir -p $(MODEL_DIR)/blocks
	verilator --binary --timing --assert -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD -Wno-ZERODLY \
	  -fno-life --top-module model_blocks_tb -Mdir $(MODEL_DIR)/blocks -o Vmodel_blocks_tb \
	  $(MODEL_BLOCKS) tests/cases/model_blocks_tb.sv \
	  > $(MODEL_DIR)/blocks/build.log 2>&1 || { tail -30 $(MODEL_DIR)/blocks/build.log; exit 1; }
	@if grep -q 'march=native' $(MODEL_DIR)/blocks/build.log; then echo "-march=native in the build"; exit 1; fi

test-model: $(MODEL_DIR)/blocks/Vmodel_blocks_tb
	@$< > $(MODEL_DIR)/blocks/test.log 2>&1; rc=$$?; grep -v '^- ' $(MODEL_DIR)/blocks/test.log; \
	  tail -n 20 $(MODEL_DIR)/blocks/test.log | grep -qx '[0-9]* passed, 0 failed' && [ $$rc -eq 0 ]
