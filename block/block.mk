# block.mk -- the routed block (included by the top Makefile)
#   make platform       build/platform/sky130gcg: the ORFS platform of the
#                       library, written by block/platform.tcl
#   make block          OpenROAD-flow-scripts places and routes block/
#                       (gcg_logic, synthesized by yosys) in build/block/ -> 6_final.gds
#   make block_signoff  sign-off of the merged GDS, each a report in
#                       build/signoff/ that fails the build on a miss:
#                         block_flow.rpt        instances, routing, GDS cells
#                         block_drc_magic.rpt   Magic drc(full)
#                         block_drc_klayout.rpt the kit's KLayout deck
#                         block_lvs.rpt         Magic extraction + netgen
#                         block_tapreach.rpt    latch-up tap reach
#                         block_limits.rpt      max transition and
#                                               capacitance (OpenSTA)
#                         block_equiv.rpt       routed netlist = RTL (yosys,
#                                               block/equiv.mk)
# BLOCK_CORES: OpenROAD threads (CI has 2 cores).
BLOCK_CORES ?= 2
BLK_NAME    := gcg_logic
BLK_PLAT    := $(BUILD)/platform/sky130gcg
BLK_WORK    := $(BUILD)/block
BLK_RES     := $(BLK_WORK)/results/sky130gcg/$(BLK_NAME)/base
BLK_GDS     := $(BLK_RES)/6_final.gds
BLK_LIB     := $(or $(CHAR_LIB),$(BUILD)/lib/$(LIB)__tt_025C_1v80.lib)
BLK_SRC     := block/config.mk block/$(BLK_NAME).v block/$(BLK_NAME).sdc
BLK_SO      := $(BUILD)/signoff
BLK_RUN     := $(BUILD)/run
BLK_VERDICT := tclsh $(TOP)/signoff/verdict.tcl
BLK_ORFS    = MAKEFLAGS= $(MAKE) --no-print-directory -f $$FLOW_HOME/Makefile \
                DESIGN_CONFIG=$(TOP)/block/config.mk GCG_BLOCK_DIR=$(TOP)/block \
                PLATFORM_DIR=$(BLK_PLAT) WORK_HOME=$(BLK_WORK) FLOW_VARIANT=base \
                NUM_CORES=$(BLOCK_CORES)

.PHONY: platform block block_signoff

$(BLK_PLAT)/config.mk: $(BUILD)/views.stamp $(BLK_LIB) block/platform.tcl rules/sky130_gcg.tcl common/gcg.tcl
	tclsh $(TOP)/block/platform.tcl $(BLK_PLAT) $(BLK_LIB)
platform: $(BLK_PLAT)/config.mk

# a fresh flow run whenever the platform or the block changes
$(BLK_GDS): $(BLK_PLAT)/config.mk $(BLK_SRC)
	rm -rf $(BLK_WORK)/results $(BLK_WORK)/logs $(BLK_WORK)/reports $(BLK_WORK)/objects
	@mkdir -p $(BLK_WORK)
	$(BLK_ORFS) > $(BLK_WORK)/flow.log 2>&1 || { tail -30 $(BLK_WORK)/flow.log; exit 1; }
	@test -f $@
block: $(BLK_GDS)

$(BLK_SO)/block_flow.rpt: $(BLK_GDS) block/flowcheck.tcl block/cli.tcl qa/lefdef.tcl qa/def.tcl qa/strm.tcl
	@mkdir -p $(BLK_SO)
	tclsh $(TOP)/block/flowcheck.tcl $(BLK_RES)/6_final.def $(BLK_RES)/6_final.v $(BLK_GDS) $(BLK_NAME) $@
	$(BLK_VERDICT) $@ || { mv -f $@ $@.fail; exit 1; }

$(BLK_SO)/block_drc_magic.rpt: $(BLK_GDS) signoff/drc_magic.tcl
	@mkdir -p $(BLK_RUN)/block_drc_magic $(BLK_SO)
	cd $(BLK_RUN)/block_drc_magic && GCG_LAYOUT=$(BLK_GDS) GCG_TOP=$(BLK_NAME) GCG_REPORT=$@ \
	  $(MAGIC) $(TOP)/signoff/drc_magic.tcl > drc.log 2>&1 || { tail -5 drc.log; exit 1; }
	$(BLK_VERDICT) $@ || { mv -f $@ $@.fail; exit 1; }

$(BLK_SO)/block_drc_klayout.rpt: $(BLK_GDS) signoff/klayout/drc.tcl
	@mkdir -p $(BLK_SO)
	rm -f $@
	tclsh $(TOP)/signoff/klayout/drc.tcl $(BLK_GDS) $(BLK_NAME) $@ > /dev/null || test -f $@
	$(BLK_VERDICT) $@ || { mv -f $@ $@.fail; exit 1; }

# LVS: Magic extraction of the merged GDS against the flow's netlist with
# power pins (every instance) in SPICE, which includes the library CDL
$(BLK_SO)/block_lvs.rpt: $(BLK_GDS) block/extract.tcl block/pwr_verilog.tcl block/v2spice.tcl signoff/lvs.tcl qa/lef.tcl
	@mkdir -p $(BLK_RUN)/block_lvs $(BLK_SO)
	cd $(BLK_RUN)/block_lvs && GCG_ODB=$(BLK_RES)/6_final.odb GCG_VERILOG=$(BLK_RUN)/block_lvs/$(BLK_NAME).pwr.v \
	  openroad -no_init -exit $(TOP)/block/pwr_verilog.tcl > pwr_verilog.log 2>&1 || { tail -5 pwr_verilog.log; exit 1; }
	tclsh $(TOP)/block/v2spice.tcl $(BLK_RUN)/block_lvs/$(BLK_NAME).pwr.v $(BUILD)/cdl/$(LIB).cdl $(BUILD)/lef/$(LIB).lef \
	  $(BLK_NAME) $(BLK_RUN)/block_lvs/$(BLK_NAME).ref.spice
	cd $(BLK_RUN)/block_lvs && GCG_LAYOUT=$(BLK_GDS) GCG_TOP=$(BLK_NAME) GCG_NETLIST=$(BLK_RUN)/block_lvs/$(BLK_NAME).ext.spice \
	  $(MAGIC) $(TOP)/block/extract.tcl > extract.log 2>&1 || { tail -5 extract.log; exit 1; }
	cd $(BLK_RUN)/block_lvs && GCG_LAYOUT_NETLIST=$(BLK_RUN)/block_lvs/$(BLK_NAME).ext.spice \
	  GCG_REF_NETLIST=$(BLK_RUN)/block_lvs/$(BLK_NAME).ref.spice GCG_TOP=$(BLK_NAME) GCG_REPORT=$@ \
	  netgen -batch source $(TOP)/signoff/lvs.tcl > lvs.log 2>&1 || { tail -5 lvs.log; exit 1; }
	$(BLK_VERDICT) $@ || { mv -f $@ $@.fail; exit 1; }

$(BLK_SO)/block_tapreach.rpt: $(BLK_GDS) block/tapreach.tcl block/cli.tcl qa/lefdef.tcl qa/def.tcl qa/lef.tcl
	@mkdir -p $(BLK_SO)
	tclsh $(TOP)/block/tapreach.tcl $(BLK_RES)/6_final.def $(BUILD)/lef/$(LIB).lef $@
	$(BLK_VERDICT) $@ || { mv -f $@ $@.fail; exit 1; }

# the Liberty limits (max_transition, max_capacitance) on the
# routed block, parasitics estimated from its placement
$(BLK_SO)/block_limits.rpt: $(BLK_GDS) block/limits.tcl
	@mkdir -p $(BLK_RUN)/block_limits $(BLK_SO)
	cd $(BLK_RUN)/block_limits && GCG_LIB=$(BLK_LIB) GCG_SDC=$(BLK_RES)/6_final.sdc GCG_ODB=$(BLK_RES)/6_final.odb \
	  GCG_RC=$(BLK_PLAT)/setRC.tcl GCG_REPORT=$@ openroad -no_init -exit $(TOP)/block/limits.tcl > limits.log 2>&1 || { tail -5 limits.log; exit 1; }
	$(BLK_VERDICT) $@ || { mv -f $@ $@.fail; exit 1; }

BLK_REPORTS := $(addprefix $(BLK_SO)/block_,flow.rpt drc_magic.rpt drc_klayout.rpt lvs.rpt tapreach.rpt limits.rpt equiv.rpt)
block_signoff: $(BLK_REPORTS)
