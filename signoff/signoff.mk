# signoff.mk -- Magic DRC, netgen LVS and the LEF check of the library.
# Each step writes build/signoff/<step>.rpt and fails the build on a miss.
SO        := $(BUILD)/signoff
LAYOUTS   := between_taps abut
NETGEN    := netgen -batch source
VERDICT   := tclsh $(TOP)/signoff/verdict.tcl

.PHONY: layouts drc_magic lvs lefcheck signoff

$(BUILD)/layouts.stamp: $(BUILD)/views.stamp signoff/layouts.tcl
	@mkdir -p $(BUILD)/run/layouts
	cd $(BUILD)/run/layouts && $(MAGIC) $(TOP)/signoff/layouts.tcl > layouts.log 2>&1 || { tail -20 layouts.log; exit 1; }
	@touch $@
layouts: $(BUILD)/layouts.stamp

$(SO)/drc_magic_%.rpt: $(BUILD)/layouts.stamp signoff/drc_magic.tcl signoff/magic_layout.tcl
	@mkdir -p $(BUILD)/run/drc_magic_$*
	cd $(BUILD)/run/drc_magic_$* && GCG_LAYOUT=$(SO)/layouts/$*.gds GCG_TOP=$* GCG_REPORT=$@ \
	  $(MAGIC) $(TOP)/signoff/drc_magic.tcl > drc.log 2>&1 || { tail -5 drc.log; exit 1; }
	$(VERDICT) $@
drc_magic: $(LAYOUTS:%=$(SO)/drc_magic_%.rpt)

$(SO)/lvs_%.rpt: $(BUILD)/views.stamp signoff/lvs.tcl
	@mkdir -p $(BUILD)/run/lvs_$*
	cd $(BUILD)/run/lvs_$* && GCG_LAYOUT_NETLIST=$(BUILD)/spice/$*.spice GCG_REF_NETLIST=$(BUILD)/cdl/$(LIB).cdl \
	  GCG_TOP=$* GCG_REPORT=$@ $(NETGEN) $(TOP)/signoff/lvs.tcl > lvs.log 2>&1 || { tail -5 lvs.log; exit 1; }
	$(VERDICT) $@
lvs: $(CELLS:%=$(SO)/lvs_%.rpt)

# the LEF against the layout, and the built LEF against the committed one
# lefcheck exits 1 on findings (its report says "result fail", which the
# verdict reads) and 2 when it could not check (no report): only 1 goes on
$(SO)/lefcheck.rpt: $(BUILD)/views.stamp qa/lefcheck.tcl qa/lef.tcl qa/lefdef.tcl qa/gds.tcl qa/strm.tcl views/lef/$(LIB).lef
	tclsh qa/lefcheck.tcl $(BUILD)/lef/$(LIB).lef $(CELLS:%=$(BUILD)/gds/%.gds) -report $@ > $(SO)/lefcheck.log || [ $$? -eq 1 ]
	cmp -s $(BUILD)/lef/$(LIB).lef views/lef/$(LIB).lef && echo "result match (views/lef/$(LIB).lef)" >> $@ \
	  || echo "result mismatch (build/lef/$(LIB).lef differs from views/lef/$(LIB).lef)" >> $@
	$(VERDICT) $@
lefcheck: $(SO)/lefcheck.rpt

signoff: drc_magic lvs lefcheck drc_klayout xor lib verilog libcheck extsim sta
