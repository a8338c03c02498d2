# config.mk -- ORFS design config of the block gcg_inv_chain (DESIGN_CONFIG).
# block/block.mk passes PLATFORM_DIR (the platform written by
# block/platform.tcl under build/) and GCG_BLOCK_DIR (this folder).
export DESIGN_NAME     = gcg_inv_chain
export DESIGN_NICKNAME = gcg_inv_chain
export PLATFORM        = sky130gcg

export VERILOG_FILES       = $(GCG_BLOCK_DIR)/gcg_inv_chain.v
export SYNTH_NETLIST_FILES = $(GCG_BLOCK_DIR)/gcg_inv_chain.v
export SDC_FILE            = $(GCG_BLOCK_DIR)/gcg_inv_chain.sdc

# a core wide enough for three taps a row (tap distance 14 um)
export DIE_AREA  = 0 0 45 40
export CORE_AREA = 5 5 40 35

export PLACE_DENSITY = 0.30
export OR_SEED = 42
