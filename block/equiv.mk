# equiv.mk -- the routed netlist proved equal to the RTL (issue 6, item 4);
# included by the top Makefile after block/block.mk (it uses BLK_* and
# GCG_BLOCKS).
#   make block_equiv   build/signoff/<block>/block_equiv.rpt for every
#                      block: yosys proves the flow's routed netlist
#                      6_final.v, read with the library's Verilog models,
#                      equal to block/<block>.v (miter + SAT, and
#                      equiv_make/simple/induct/status; a block with
#                      registers: temporal induction over its states).
#                      With block LVS (layout = 6_final.v) this closes
#                      layout = routed netlist = RTL.
BLK_EQUIV_V := $(or $(CHAR_V),$(BUILD)/verilog/$(LIB).v)

.PHONY: block_equiv
define BLK_EQUIV_RULES
$(BLK_SO)/$(1)/block_equiv.rpt: $(BLK_WORK)/results/sky130gcg/$(1)/base/6_final.gds $(BLK_EQUIV_V) block/$(1).v block/equiv.tcl block/cli.tcl
	@mkdir -p $$(@D)
	tclsh $(TOP)/block/equiv.tcl $(TOP)/block/$(1).v $(BLK_WORK)/results/sky130gcg/$(1)/base/6_final.v $(BLK_EQUIV_V) $(1) $$@
	$(BLK_VERDICT) $$@ || { mv -f $$@ $$@.fail; exit 1; }
endef
$(foreach b,$(GCG_BLOCKS),$(eval $(call BLK_EQUIV_RULES,$(b))))
block_equiv: $(foreach b,$(GCG_BLOCKS),$(BLK_SO)/$(b)/block_equiv.rpt)
