# qa.mk -- the QA kit (qa/gcgqa) in the build (included by the top Makefile)
#   make qa        our library (build/lef, build/gds, the committed tt
#                  Liberty): build/signoff/qa.json and qa.txt (the summary,
#                  "result pass|fail"); a finding fails the build
#   make qa_full   the kit's sky130_fd_sc_hd and the flow's sky130hs cells,
#                  whole libraries, and the cost of hd for 50, 100, 200 and
#                  all cells: build/qa/full/ (hd.json, hs.json, cost.tsv and
#                  qa_hd_hs.md, from which reports/qa_hd_hs.md is written).
#                  Their findings are reported, not required to be zero.
# QA_THREADS: OpenROAD threads (CI has 2 cores).
QA_THREADS ?= 2
QA_DIR     := $(BUILD)/qa
QA_PLAT    := $(QA_DIR)/platform
QA_FULL    := $(QA_DIR)/full
QA_LIB     := views/lib/$(LIB)__tt_025C_1v80.lib
QA_SRC     := $(addprefix qa/,gcgqa gcgqa.tcl qaargs.tcl odblef.tcl grid.tcl pinaccess.tcl abut.tcl \
                reach.tcl qareport.tcl lefcheck.tcl gds.tcl strm.tcl lef.tcl lefdef.tcl) rules/sky130_gcg.tcl
GCGQA      := $(TOP)/qa/gcgqa -threads $(QA_THREADS)

.PHONY: qa qa_full

$(QA_PLAT)/config.mk: qa/qaplatform.tcl block/platform.tcl block/cli.tcl rules/sky130_gcg.tcl common/gcg.tcl
	tclsh $(TOP)/qa/qaplatform.tcl $(QA_PLAT)

# gcgqa exits 1 on findings (the summary says "result fail", which the
# verdict reads) and 2 when it could not check (no report): only 1 goes on
$(SO)/qa.txt: $(BUILD)/views.stamp $(QA_PLAT)/config.mk $(QA_SRC) $(QA_LIB)
	@mkdir -p $(SO) $(QA_DIR)
	$(GCGQA) -tech_lef $(QA_PLAT)/lef/sky130gcg.tlef -lef $(BUILD)/lef/$(LIB).lef \
	  -gds "$(CELLS:%=$(BUILD)/gds/%.gds)" -liberty $(QA_LIB) -platform $(QA_PLAT) \
	  -report $(SO)/qa.json -work $(QA_DIR)/run_gcg > $(QA_DIR)/gcg.log || [ $$? -eq 1 ]
	$(VERDICT) $@
qa: $(SO)/qa.txt

# the whole libraries and the cost (qa/qafull.tcl runs qa/gcgqa on them)
$(QA_FULL)/qa_hd_hs.md: $(QA_SRC) qa/qafull.tcl
	@mkdir -p $(QA_FULL)
	tclsh $(TOP)/qa/qafull.tcl $(QA_FULL) $(QA_THREADS)
qa_full: $(QA_FULL)/qa_hd_hs.md
