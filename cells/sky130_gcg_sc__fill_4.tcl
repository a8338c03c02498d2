# sky130_gcg_sc__fill_4 -- 4-site filler: rails and wells only.
gcg::gen::begin sky130_gcg_sc__fill_4 {sites 4 class {CORE SPACER}}
gcg::gen::finish
