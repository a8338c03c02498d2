# gencellguard -- sky130_gcg_sc
#   make        build the library from source and sign it off
#   make test   run every test (tests/all.tcl)
# Build outputs go under build/ (laid out like the kit's libs.ref).

# a recipe that fails leaves no target behind (a half-written or failing
# report is never up to date for the next make)
.DELETE_ON_ERROR:

SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
TOP        := $(abspath .)
BUILD      := $(TOP)/build
LIB        := sky130_gcg_sc
CELLS      := $(basename $(notdir $(wildcard cells/*.tcl)))
NPROC      := $(shell nproc)
export GCG_BUILD := $(BUILD)

# Every target but clean stops with the kit's GCG-KIT message (nokit) when
# PDK_ROOT is unset or holds no sky130A.
KITMSG  := $(shell tclsh $(TOP)/common/kitcheck.tcl 2>&1 >/dev/null)
ifneq ($(KITMSG),)
ifneq ($(MAKECMDGOALS),clean)
$(error $(KITMSG))
endif
endif
MAGICRC := $(shell tclsh $(TOP)/common/kitcheck.tcl 2>/dev/null)
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

GEN_SRC := rules/sky130_gcg.tcl common/gcg.tcl generator/gen.tcl

.PHONY: all cells views test clean accept
all: signoff block_signoff hscompare specify resim energy qa

# ---- layout -----------------------------------------------------------
$(BUILD)/mag/%.mag: cells/%.tcl $(GEN_SRC)
	@mkdir -p $(BUILD)/run/gen_$*
	cd $(BUILD)/run/gen_$* && GCG_CELLS=$* $(MAGIC) $(TOP)/signoff/build_cells.tcl > gen.log 2>&1 || { tail -20 gen.log; exit 1; }
	@test -f $@

cells: $(CELLS:%=$(BUILD)/mag/%.mag)

$(BUILD)/views.stamp: $(CELLS:%=$(BUILD)/mag/%.mag) $(CELLS:%=cells/%.cdl) signoff/views.tcl signoff/merge_lef.tcl
	@mkdir -p $(BUILD)/run/views
	cd $(BUILD)/run/views && $(MAGIC) $(TOP)/signoff/views.tcl > views.log 2>&1 || { tail -20 views.log; exit 1; }
	tclsh signoff/merge_lef.tcl $(BUILD)/lef/$(LIB).lef $(CELLS:%=$(BUILD)/lef/%.lef)
	@mkdir -p $(BUILD)/cdl
	cat $(CELLS:%=cells/%.cdl) > $(BUILD)/cdl/$(LIB).cdl
	@touch $@

views: $(BUILD)/views.stamp

include signoff/signoff.mk
-include signoff/klayout.mk
-include characterization/char.mk
-include block/block.mk
-include block/equiv.mk
-include characterization/specify.mk
-include signoff/resim.mk
-include qa/qa.mk

# build and sign off everything first (a miss does not stop the tests,
# which report it), then run the tests.  The characterization runs alone
# first: its own pool already keeps NPROC ngspice runs going.
test:
	-$(MAKE) -k -j$(NPROC) views
	-$(MAKE) -k lib
	-$(MAKE) -k -j$(NPROC) all
	tclsh tests/all.tcl

# the committed views and reports, taken from a finished build (review the
# diff before committing it)
accept:
	cp $(BUILD)/lef/$(LIB).lef views/lef/
	cp $(CHAR_LIBS) views/lib/
	cp $(CHAR_V) views/verilog/
	@mkdir -p reports
	cp $(BUILD)/reports/hs_compare.md reports/
	cp $(ENERGY_MD) reports/
	cp $(BUILD)/reports/unmet.txt tests/unmet.txt

clean:
	rm -rf $(BUILD)
