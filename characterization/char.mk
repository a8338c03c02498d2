# char.mk -- characterization and timing views (included by the Makefile)
#   make lib       build/lib/<lib>__<tt corner>.lib from ngspice runs on the
#                  extracted netlists (NPROC workers, build/run/char/)
#   make verilog   build/verilog/<lib>.v from the Liberty file
#   make libcheck  regenerated Liberty and Verilog vs views/ (committed)
#                  -> build/signoff/libcheck.rpt
#   make extsim    extracted netlists in ngspice at every corner vs the
#                  Verilog models in iverilog -> build/signoff/extsim.rpt
#   make sta       OpenSTA on tests/cases/char/inv_chain.v
#                  -> build/signoff/sta.rpt
# The check targets always run (a failed check leaves no stale pass).

CHAR_LIBNAME := $(shell tclsh $(TOP)/characterization/libname.tcl)
CHAR_LIB     := $(BUILD)/lib/$(CHAR_LIBNAME).lib
CHAR_V       := $(BUILD)/verilog/$(LIB).v
CHAR_COMMON  := characterization/config.tcl characterization/char.tcl qa/lefdef.tcl qa/lef.tcl \
                rules/sky130_gcg.tcl common/gcg.tcl

.PHONY: lib verilog libcheck extsim sta

lib: $(CHAR_LIB)
$(CHAR_LIB): $(BUILD)/views.stamp $(CHAR_COMMON) characterization/sim.tcl characterization/mklib.tcl
	tclsh characterization/mklib.tcl -jobs $(NPROC) -out $@

verilog: $(CHAR_V)
$(CHAR_V): $(CHAR_LIB) $(CHAR_COMMON) characterization/liberty.tcl characterization/mkverilog.tcl
	tclsh characterization/mkverilog.tcl -lib $< -out $@

libcheck: $(CHAR_LIB) $(CHAR_V)
	@mkdir -p $(BUILD)/signoff
	tclsh characterization/check.tcl -out $(BUILD)/signoff/libcheck.rpt

extsim: $(CHAR_V) $(BUILD)/views.stamp
	@mkdir -p $(BUILD)/signoff
	tclsh characterization/extsim.tcl -out $(BUILD)/signoff/extsim.rpt

sta: $(CHAR_LIB)
	@mkdir -p $(BUILD)/signoff
	tclsh characterization/sta.tcl -lib $(CHAR_LIB) -netlist tests/cases/char/inv_chain.v -top inv_chain -out $(BUILD)/signoff/sta.rpt
