# klayout.mk -- KLayout sign-off (included by the top Makefile).
#   drc_klayout  the kit's deck sky130A_mr.drc (feol beol offgrid
#                floating_met) on every array layout build/signoff/layouts/*.gds;
#                build/signoff/klayout/<layout>.rpt and summary.rpt; fails on
#                any fault
#   xor          our cells against every sky130_fd_sc_hd and sky130_fd_sc_hs
#                cell, boundary on boundary in four orientations, per layer
#                group (diff/tap, poly, licon, li1, mcon, met1); the nearest
#                kit cell of each; build/signoff/xor.rpt; fails when one is
#                equal (threshold: rule file, xor equal_fraction)
KLD_SRC := signoff/klayout/drc.tcl qa/strm.tcl common/gcg.tcl

.PHONY: drc_klayout xor

$(BUILD)/signoff/klayout/summary.rpt: $(BUILD)/layouts.stamp $(KLD_SRC)
	@mkdir -p $(dir $@)
	tclsh $(TOP)/signoff/klayout/drc.tcl -dir $(BUILD)/signoff/layouts $(dir $@) || { rm -f $@; exit 1; }
drc_klayout: $(BUILD)/signoff/klayout/summary.rpt

$(BUILD)/signoff/xor.rpt: $(BUILD)/views.stamp signoff/klayout/xor.tcl qa/strm.tcl qa/gds.tcl common/gcg.tcl rules/sky130_gcg.tcl
	@mkdir -p $(dir $@)
	tclsh $(TOP)/signoff/klayout/xor.tcl $@ > /dev/null || { cat $@; rm -f $@; exit 1; }
xor: $(BUILD)/signoff/xor.rpt
