# block.mk -- the routed blocks (included by the top Makefile)
#   make platform       build/platform/sky130gcg: the ORFS platform of the
#                       library, written by block/platform.tcl (its
#                       setRC.tcl from block/spec.tcl)
#   make block          OpenROAD-flow-scripts places and routes every block
#                       of the spec (GCG_BLOCKS, below; each synthesized by
#                       yosys from block/<block>.v with the SDC that
#                       block/sdc.tcl writes from block/spec.tcl) in
#                       build/block/ -> 6_final.gds
#   make block_signoff  sign-off of every block's merged GDS, each a report
#                       in build/signoff/<block>/ that fails the build on a
#                       miss:
#                         block_flow.rpt        instances, routing, GDS cells
#                         block_drc_magic.rpt   Magic drc(full)
#                         block_drc_klayout.rpt the kit's KLayout deck
#                         block_lvs.rpt         Magic extraction + netgen
#                         block_tapreach.rpt    latch-up tap reach
#                         block_limits.rpt      max transition and
#                                               capacitance (OpenSTA)
#                         block_sta.rpt         setup and hold at every
#                                               corner of the spec (block/sta.tcl)
#                         block_spec.rpt        what the flow used = the spec
#                                               (block/speccheck.tcl)
#                         block_equiv.rpt       routed netlist = RTL (yosys,
#                                               block/equiv.mk)
#   make block_<block>, block_signoff_<block>   one block
# GCG_BLOCKS: the blocks of block/spec.tcl whose cells are all in the library
# (a block that needs a cell not drawn yet is not built).
# BLOCK_CORES: OpenROAD threads (CI has 2 cores).
BLOCK_CORES ?= 2
GCG_BLOCKS      := $(shell tclsh $(TOP)/block/spec.tcl blocks)
BLK_PLAT    := $(BUILD)/platform/sky130gcg
BLK_WORK    := $(BUILD)/block
BLK_LIB     := $(or $(CHAR_LIB),$(BUILD)/lib/$(LIB)__tt_025C_1v80.lib)
BLK_LIBS    := $(or $(CHAR_LIBS),$(BLK_LIB))
BLK_SO      := $(BUILD)/signoff
BLK_RUN     := $(BUILD)/run
BLK_SPEC    := block/spec.tcl block/rc.tcl rules/sky130_gcg.tcl common/gcg.tcl
BLK_VERDICT := tclsh $(TOP)/signoff/verdict.tcl
BLK_STEPS   := flow drc_magic drc_klayout lvs tapreach limits sta spec equiv

.PHONY: platform block block_signoff

$(BLK_PLAT)/config.mk: $(BUILD)/views.stamp $(BLK_LIB) block/platform.tcl $(BLK_SPEC)
	tclsh $(TOP)/block/platform.tcl $(BLK_PLAT) $(BLK_LIB)
platform: $(BLK_PLAT)/config.mk

# BLK_RULES block -- the flow and the sign-off of one block
define BLK_RULES
$(1)_RES := $(BLK_WORK)/results/sky130gcg/$(1)/base
$(1)_GDS := $(BLK_WORK)/results/sky130gcg/$(1)/base/6_final.gds
$(1)_SDC := $(BLK_WORK)/sdc/$(1).sdc
$(1)_SO  := $(BLK_SO)/$(1)
$(1)_RUN := $(BLK_RUN)/$(1)

# the SDC, from the spec (its limits held against every corner's Liberty)
$$($(1)_SDC): $(BLK_LIBS) block/sdc.tcl block/cli.tcl $(BLK_SPEC)
	tclsh $(TOP)/block/sdc.tcl $(1) $$@

# a fresh flow run whenever the platform, the SDC or the block changes
$$($(1)_GDS): $(BLK_PLAT)/config.mk $$($(1)_SDC) block/$(1).config.mk block/$(1).v
	rm -rf $(addsuffix /sky130gcg/$(1),$(addprefix $(BLK_WORK)/,results logs reports objects))
	@mkdir -p $(BLK_WORK)
	MAKEFLAGS= $(MAKE) --no-print-directory -f $$$$FLOW_HOME/Makefile \
	  DESIGN_CONFIG=$(TOP)/block/$(1).config.mk GCG_BLOCK_DIR=$(TOP)/block GCG_SDC=$$($(1)_SDC) \
	  PLATFORM_DIR=$(BLK_PLAT) WORK_HOME=$(BLK_WORK) FLOW_VARIANT=base NUM_CORES=$(BLOCK_CORES) \
	  > $(BLK_WORK)/flow_$(1).log 2>&1 || { tail -30 $(BLK_WORK)/flow_$(1).log; exit 1; }
	@test -f $$@
block_$(1): $$($(1)_GDS)

$$($(1)_SO)/block_flow.rpt: $$($(1)_GDS) block/flowcheck.tcl block/cli.tcl qa/lefdef.tcl qa/def.tcl qa/strm.tcl $(BLK_SPEC)
	@mkdir -p $$(@D)
	tclsh $(TOP)/block/flowcheck.tcl $$($(1)_RES)/6_final.def $$($(1)_RES)/6_final.v $$($(1)_GDS) $(1) $$@
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

$$($(1)_SO)/block_drc_magic.rpt: $$($(1)_GDS) signoff/drc_magic.tcl
	@mkdir -p $$($(1)_RUN)/block_drc_magic $$(@D)
	cd $$($(1)_RUN)/block_drc_magic && GCG_LAYOUT=$$($(1)_GDS) GCG_TOP=$(1) GCG_REPORT=$$@ \
	  $(MAGIC) $(TOP)/signoff/drc_magic.tcl > drc.log 2>&1 || { tail -5 drc.log; exit 1; }
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

$$($(1)_SO)/block_drc_klayout.rpt: $$($(1)_GDS) signoff/klayout/drc.tcl
	@mkdir -p $$(@D)
	rm -f $$@
	tclsh $(TOP)/signoff/klayout/drc.tcl $$($(1)_GDS) $(1) $$@ > /dev/null || test -f $$@
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

# LVS: Magic extraction of the merged GDS against the flow's netlist with
# power pins (every instance) in SPICE, which includes the library CDL
$$($(1)_SO)/block_lvs.rpt: $$($(1)_GDS) block/extract.tcl block/pwr_verilog.tcl block/v2spice.tcl signoff/lvs.tcl qa/lef.tcl
	@mkdir -p $$($(1)_RUN)/block_lvs $$(@D)
	cd $$($(1)_RUN)/block_lvs && GCG_ODB=$$($(1)_RES)/6_final.odb GCG_VERILOG=$$($(1)_RUN)/block_lvs/$(1).pwr.v \
	  openroad -no_init -exit $(TOP)/block/pwr_verilog.tcl > pwr_verilog.log 2>&1 || { tail -5 pwr_verilog.log; exit 1; }
	tclsh $(TOP)/block/v2spice.tcl $$($(1)_RUN)/block_lvs/$(1).pwr.v $(BUILD)/cdl/$(LIB).cdl $(BUILD)/lef/$(LIB).lef \
	  $(1) $$($(1)_RUN)/block_lvs/$(1).ref.spice
	cd $$($(1)_RUN)/block_lvs && GCG_LAYOUT=$$($(1)_GDS) GCG_TOP=$(1) GCG_NETLIST=$$($(1)_RUN)/block_lvs/$(1).ext.spice \
	  $(MAGIC) $(TOP)/block/extract.tcl > extract.log 2>&1 || { tail -5 extract.log; exit 1; }
	cd $$($(1)_RUN)/block_lvs && GCG_LAYOUT_NETLIST=$$($(1)_RUN)/block_lvs/$(1).ext.spice \
	  GCG_REF_NETLIST=$$($(1)_RUN)/block_lvs/$(1).ref.spice GCG_TOP=$(1) GCG_REPORT=$$@ \
	  netgen -batch source $(TOP)/signoff/lvs.tcl > lvs.log 2>&1 || { tail -5 lvs.log; exit 1; }
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

$$($(1)_SO)/block_tapreach.rpt: $$($(1)_GDS) block/tapreach.tcl block/cli.tcl qa/lefdef.tcl qa/def.tcl qa/lef.tcl
	@mkdir -p $$(@D)
	tclsh $(TOP)/block/tapreach.tcl $$($(1)_RES)/6_final.def $(BUILD)/lef/$(LIB).lef $$@
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

# the Liberty limits (max_transition, max_capacitance) on the
# routed block, parasitics estimated from its placement
$$($(1)_SO)/block_limits.rpt: $$($(1)_GDS) block/limits.tcl
	@mkdir -p $$($(1)_RUN)/block_limits $$(@D)
	cd $$($(1)_RUN)/block_limits && GCG_LIB=$(BLK_LIB) GCG_SDC=$$($(1)_RES)/6_final.sdc GCG_ODB=$$($(1)_RES)/6_final.odb \
	  GCG_RC=$(BLK_PLAT)/setRC.tcl GCG_REPORT=$$@ openroad -no_init -exit $(TOP)/block/limits.tcl > limits.log 2>&1 || { tail -5 limits.log; exit 1; }
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

# setup and hold at every corner of the spec, each with its Liberty file
# and RC (block/sta.tcl)
$$($(1)_SO)/block_sta.rpt: $$($(1)_GDS) $(BLK_LIBS) block/sta.tcl $(BLK_SPEC)
	@mkdir -p $$($(1)_RUN)/block_sta $$(@D)
	cd $$($(1)_RUN)/block_sta && GCG_TOP=$(1) GCG_ODB=$$($(1)_RES)/6_final.odb GCG_SDC=$$($(1)_RES)/6_final.sdc \
	  GCG_REPORT=$$@ GCG_PATHS=$$($(1)_RUN)/block_sta/paths.rpt \
	  openroad -no_init -exit $(TOP)/block/sta.tcl > sta.log 2>&1 || { tail -5 sta.log; exit 1; }
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

# what the flow used (its final SDC, the platform's setRC.tcl and Liberty
# as its logs show them, the STA's corners) against the spec
$$($(1)_SO)/block_spec.rpt: $$($(1)_SO)/block_sta.rpt block/speccheck.tcl block/cli.tcl $(BLK_SPEC)
	tclsh $(TOP)/block/speccheck.tcl $(1) $$($(1)_RES)/6_final.sdc $(BLK_PLAT) \
	  $(BLK_WORK)/logs/sky130gcg/$(1)/base $$($(1)_SO)/block_sta.rpt $$@
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }

block_signoff_$(1): $(addprefix $(BLK_SO)/$(1)/block_,$(addsuffix .rpt,$(BLK_STEPS)))
.PHONY: block_$(1) block_signoff_$(1)
endef

$(foreach b,$(GCG_BLOCKS),$(eval $(call BLK_RULES,$(b))))

block: $(addprefix block_,$(GCG_BLOCKS))
block_signoff: $(addprefix block_signoff_,$(GCG_BLOCKS))
