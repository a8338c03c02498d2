gcg::gen::begin gcg_case_bad_type {sites 3}
gcg::gen::place mos {name MN type q w 0.65 x 0.72}
