# sky130_gcg_sc__fill_1 -- one-site filler: rails and wells only.
gcg::gen::begin sky130_gcg_sc__fill_1 {sites 1 class {CORE SPACER}}
gcg::gen::finish
