# resim.mk -- independent re-simulation of the Liberty files (issue 6,
# item 1); included by the top Makefile after characterization/char.mk (it
# uses CHAR_LIBS) and signoff/signoff.mk (VERDICT).
#   make resim   signoff/resim.tcl: every logic cell at the tt and ss
#                corners, driven by a real cell and loaded by a real cell
#                plus a capacitor off the table grid, measured in ngspice
#                (RESIM_JOBS runs at a time, default NPROC) and compared
#                with the Liberty files of build/lib through OpenSTA
#                -> build/signoff/resim.rpt (run folders
#                build/run/resim/<corner>/<cell>/)
# It always runs.  The old report is removed first: a run that stops on an
# error leaves no report, one that finds a miss leaves a report ending in
# "result fail" (and the recipe fails).
RESIM_JOBS ?= $(NPROC)
RESIM_RPT  := $(BUILD)/signoff/resim.rpt

.PHONY: resim
resim: $(CHAR_LIBS) $(BUILD)/views.stamp signoff/resim.tcl
	@mkdir -p $(BUILD)/signoff
	rm -f $(RESIM_RPT)
	tclsh $(TOP)/signoff/resim.tcl -lib-dir $(BUILD)/lib -out $(RESIM_RPT) \
	  -jobs $(RESIM_JOBS) -run-dir $(BUILD)/run/resim
	$(VERDICT) $(RESIM_RPT)
