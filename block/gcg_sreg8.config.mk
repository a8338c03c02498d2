# gcg_sreg8.config.mk -- ORFS design config of the block gcg_sreg8
# (DESIGN_CONFIG), the secure register of issue 8.  block/block.mk passes
# PLATFORM_DIR, GCG_BLOCK_DIR and GCG_SDC (the SDC written from
# block/spec.tcl: the clock on clk).  yosys synthesizes the RTL onto the
# library with the plain flip-flop dfxtp_1 not to be used, so that
# dfflibmap maps the register onto the secure one, sdfxtp_1.
export DESIGN_NAME     = gcg_sreg8
export DESIGN_NICKNAME = gcg_sreg8
export PLATFORM        = sky130gcg

export VERILOG_FILES   = $(GCG_BLOCK_DIR)/gcg_sreg8.v
export SDC_FILE        = $(GCG_SDC)
export DONT_USE_CELLS += sky130_gcg_sc__dfxtp_1

# eight secure flip-flops (each about 33 um wide) and their gates, port
# buffers and the clock tree; rows wide enough for a flip-flop between
# two taps
export DIE_AREA  = 0 0 85 70
export CORE_AREA = 5 5 80 65

export PLACE_DENSITY = 0.35
export OR_SEED = 42
