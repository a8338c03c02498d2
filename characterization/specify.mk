# specify.mk -- the Verilog specify blocks, simulated (issue 6, item 6);
# included by the top Makefile after characterization/char.mk (it uses
# CHAR_V and CHAR_LIB).
#   make specify   iverilog -gspecify on a chain through every Liberty arc
#                  of the models $(CHAR_V): each stage's rise and fall
#                  delay must be the Liberty cell_rise/cell_fall at the
#                  middle slew and load of $(CHAR_LIB), within one unit of
#                  the models' timescale precision, and the state-dependent
#                  paths must be taken by their conditions
#                  -> build/signoff/specify.rpt (run folder build/run/specify/)
# Like the other checks of char.mk it always runs (no stale pass).
.PHONY: specify
specify: $(CHAR_V) $(CHAR_LIB) characterization/specify.tcl characterization/liberty.tcl
	@mkdir -p $(BUILD)/signoff
	tclsh $(TOP)/characterization/specify.tcl -verilog $(CHAR_V) -lib $(CHAR_LIB) -out $(BUILD)/signoff/specify.rpt
