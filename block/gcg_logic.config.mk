# gcg_logic.config.mk -- ORFS design config of the block gcg_logic
# (DESIGN_CONFIG).  block/block.mk passes PLATFORM_DIR (the platform written
# by block/platform.tcl under build/), GCG_BLOCK_DIR (this folder) and
# GCG_SDC (the SDC written from block/spec.tcl by block/sdc.tcl).
# yosys synthesizes the RTL onto the library (no netlist is given).
export DESIGN_NAME     = gcg_logic
export DESIGN_NICKNAME = gcg_logic
export PLATFORM        = sky130gcg

export VERILOG_FILES   = $(GCG_BLOCK_DIR)/gcg_logic.v
export SDC_FILE        = $(GCG_SDC)

# a core wide enough for three taps a row (tap distance 14 um)
export DIE_AREA  = 0 0 50 45
export CORE_AREA = 5 5 45 40

export PLACE_DENSITY = 0.30
export OR_SEED = 42
