# a cell of one part: refused (two parts at least)
gcg::gen::cell gcg_case_parts_one {
    pins {A input Y output}
    parts {
        first  {n {{w 0.65 chain {VGND A Y}}} p {{w 1.00 chain {VPWR A Y}}}}
    }
}
