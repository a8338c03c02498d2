# equiv.mk -- the routed netlist proved equal to the RTL (issue 6, item 4);
# included by the top Makefile after block/block.mk (it uses BLK_*).
#   make block_equiv   build/signoff/block_equiv.rpt: yosys proves the
#                      flow's routed netlist 6_final.v, read with the
#                      library's Verilog models, equal to block/gcg_logic.v
#                      (miter + SAT, and equiv_make/simple/induct/status).
#                      With block LVS (layout = 6_final.v) this closes
#                      layout = routed netlist = RTL.
BLK_EQUIV_V := $(or $(CHAR_V),$(BUILD)/verilog/$(LIB).v)

.PHONY: block_equiv
$(BLK_SO)/block_equiv.rpt: $(BLK_GDS) $(BLK_EQUIV_V) block/$(BLK_NAME).v block/equiv.tcl block/cli.tcl
	@mkdir -p $(BLK_SO)
	tclsh $(TOP)/block/equiv.tcl $(TOP)/block/$(BLK_NAME).v $(BLK_RES)/6_final.v $(BLK_EQUIV_V) $(BLK_NAME) $@
	$(BLK_VERDICT) $@ || { mv -f $@ $@.fail; exit 1; }
block_equiv: $(BLK_SO)/block_equiv.rpt
