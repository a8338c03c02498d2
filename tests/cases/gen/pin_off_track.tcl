# a pin too narrow to hold an access point on the li1/met1 tracks
gcg::gen::begin gcg_case_pin {sites 3}
gcg::gen::place wire {layer li1 rects {{0.40 1.20 0.57 1.75}}}
gcg::gen::place pin {name A rect {0.40 1.20 0.57 1.75}}
