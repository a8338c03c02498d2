# a part whose strips would be one column apart: refused
gcg::gen::cell gcg_case_parts_gap {
    pins {A input Y output}
    parts {
        first  {gap 1 n {{w 0.65 chain {VGND A n}}} p {{w 1.00 chain {VPWR A n}}}}
        second {n {{w 0.65 chain {VGND n Y}}} p {{w 1.00 chain {VPWR n Y}}}}
    }
}
