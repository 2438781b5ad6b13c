# The shipped logic's sources, in compile order (the RTL flows and the stock OpenROAD flow read this list).
LOGIC_CORE  := rtl/tdc_decode.sv rtl/carry_out.sv rtl/lin_tab.sv rtl/lin_sel.sv rtl/edge_dir.sv rtl/edge_ext.sv rtl/ref_wdog.sv rtl/dlf_quant.sv rtl/dlf.sv rtl/dualpath.sv rtl/regs.sv rtl/acq_sync.sv \
               rtl/div_count.sv rtl/band_search.sv rtl/divu.sv rtl/cal_word.sv rtl/cal.sv rtl/seq.sv \
               rtl/adpll_logic.sv
