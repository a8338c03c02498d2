# sky130_gcg_sc__fill_2 -- 2-site filler: rails and wells only.
gcg::gen::begin sky130_gcg_sc__fill_2 {sites 2 class {CORE SPACER}}
gcg::gen::finish
