# gcg_reg8.config.mk -- ORFS design config of the block gcg_reg8
# (DESIGN_CONFIG).  block/block.mk passes PLATFORM_DIR, GCG_BLOCK_DIR and
# GCG_SDC (the SDC written from block/spec.tcl: the clock on clk).
# yosys synthesizes the RTL onto the library (no netlist is given); clock
# tree synthesis builds the clock tree from the platform's CTS_BUF_LIST.
export DESIGN_NAME     = gcg_reg8
export DESIGN_NICKNAME = gcg_reg8
export PLATFORM        = sky130gcg

export VERILOG_FILES   = $(GCG_BLOCK_DIR)/gcg_reg8.v
export SDC_FILE        = $(GCG_SDC)
# the plain register: dfflibmap keeps off the secure one
export DONT_USE_CELLS += sky130_gcg_sc__sdfxtp_1

# eight flip-flops and their gates, port buffers and the clock tree in a
# core with three taps a row (tap distance 14 um)
export DIE_AREA  = 0 0 60 55
export CORE_AREA = 5 5 55 50

export PLACE_DENSITY = 0.35
export OR_SEED = 42
