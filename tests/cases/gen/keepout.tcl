# a transistor pushed against the cell edge breaks the implant keep-out
gcg::gen::begin gcg_case_keepout {sites 3}
gcg::gen::place mos {name MN type n w 0.65 x 0.30}
