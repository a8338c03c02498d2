gcg::gen::begin gcg_case_bad_param {sites 3}
gcg::gen::place mos {name MN type n w 0.65 x 0.72 width 3}
