# char.mk -- characterization and timing views (included by the Makefile)
#   make lib       build/lib/<lib>__<corner>.lib for every corner of the rule
#                  file, from ngspice runs on the extracted netlists (NPROC
#                  workers, build/run/char/<corner>/)
#   make verilog   build/verilog/<lib>.v from the Liberty file
#   make libcheck  regenerated Liberty (every corner) and Verilog vs views/
#                  -> build/signoff/libcheck.rpt
#   make extsim    extracted netlists in ngspice at every corner vs the
#                  Verilog models in iverilog -> build/signoff/extsim.rpt
#   make sta       OpenSTA reads every corner's file without a warning and
#                  times tests/cases/char/inv_chain.v -> build/signoff/sta.rpt
# The check targets always run (a failed check leaves no stale pass).

CHAR_LIBNAME := $(shell tclsh $(TOP)/characterization/libname.tcl)
CHAR_LIBS    := $(foreach n,$(shell tclsh $(TOP)/characterization/libname.tcl -all),$(BUILD)/lib/$(n).lib)
CHAR_LIB     := $(BUILD)/lib/$(CHAR_LIBNAME).lib
CHAR_V       := $(BUILD)/verilog/$(LIB).v
CHAR_COMMON  := characterization/config.tcl characterization/char.tcl qa/lefdef.tcl qa/lef.tcl \
                rules/sky130_gcg.tcl common/gcg.tcl

.PHONY: lib verilog libcheck extsim sta

# every corner's file from one pool of ngspice runs
lib: $(CHAR_LIBS)
$(CHAR_LIBS) &: $(BUILD)/views.stamp $(CHAR_COMMON) characterization/sim.tcl characterization/seq.tcl characterization/mklib.tcl
	@mkdir -p $(BUILD)/lib
	tclsh characterization/mklib.tcl -jobs $(NPROC) -dir $(BUILD)/lib

verilog: $(CHAR_V)
$(CHAR_V): $(CHAR_LIB) $(CHAR_COMMON) characterization/liberty.tcl characterization/mkverilog.tcl
	tclsh characterization/mkverilog.tcl -lib $< -out $@

libcheck: $(CHAR_LIBS) $(CHAR_V)
	@mkdir -p $(BUILD)/signoff
	tclsh characterization/check.tcl -out $(BUILD)/signoff/libcheck.rpt

extsim: $(CHAR_V) $(BUILD)/views.stamp
	@mkdir -p $(BUILD)/signoff
	tclsh characterization/extsim.tcl -out $(BUILD)/signoff/extsim.rpt

sta: $(CHAR_LIBS)
	@mkdir -p $(BUILD)/signoff
	tclsh characterization/sta.tcl -lib $(CHAR_LIB) -netlist tests/cases/char/inv_chain.v -top inv_chain \
	  -read "$(CHAR_LIBS)" -out $(BUILD)/signoff/sta.rpt

# make hscompare  our tt cells beside their sky130_fd_sc_hs cells (issue 5,
#                 pairs and targets in characterization/config.tcl)
#                 -> build/reports/hs_compare.md, and build/reports/unmet.txt:
#                 tests/unmet.txt with the rows of those pairs rewritten (the
#                 other lines kept).  The tests compare both with the
#                 committed reports/hs_compare.md and tests/unmet.txt;
#                 make accept copies them there.
.PHONY: hscompare
hscompare: $(CHAR_LIB) characterization/hscompare.tcl characterization/config.tcl
	@mkdir -p $(BUILD)/reports
	cp $(TOP)/tests/unmet.txt $(BUILD)/reports/unmet.txt
	tclsh characterization/hscompare.tcl -lib $(CHAR_LIB) -out $(BUILD)/reports/hs_compare.md -unmet $(BUILD)/reports/unmet.txt

# make energy  the registers' energy per clock cycle on the LFSR bench
#              (characterization/energy.tcl; issue 8, items 2 to 5): every
#              cell of conf energy cells (sdfxtp_1, dfxtp_1 and the hs
#              register) at every corner, and the secure register's damaged
#              netlists -> build/reports/energy.md (make accept copies it to
#              reports/), the measured data build/reports/energy.data and
#              energy.damage, and the target rows (NSD, E_mean) of
#              build/reports/unmet.txt redone (after hscompare, which
#              starts that file from tests/unmet.txt)
.PHONY: energy
ENERGY_MD := $(BUILD)/reports/energy.md
energy: $(ENERGY_MD)
$(ENERGY_MD): $(BUILD)/views.stamp characterization/energy.tcl characterization/hsextract.tcl characterization/config.tcl characterization/sim.tcl | hscompare
	@mkdir -p $(BUILD)/reports
	tclsh characterization/energy.tcl -out $@ -data $(BUILD)/reports/energy.data -damage $(BUILD)/reports/energy.damage \
	  -unmet $(BUILD)/reports/unmet.txt -jobs $(NPROC)
