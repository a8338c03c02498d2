# sky130_gcg_sc__fill_8 -- 8-site filler: rails and wells only.
gcg::gen::begin sky130_gcg_sc__fill_8 {sites 8 class {CORE SPACER}}
gcg::gen::finish
