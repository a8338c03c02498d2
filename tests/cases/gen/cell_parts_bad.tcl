# a cell of parts with its own n row as well: refused (the devices go in
# the parts)
gcg::gen::cell gcg_case_parts_bad {
    pins {A input Y output}
    n {{w 0.65 chain {VGND A Y}}}
    parts {
        first  {n {{w 0.65 chain {VGND A n}}} p {{w 1.00 chain {VPWR A n}}}}
        second {n {{w 0.65 chain {VGND n Y}}} p {{w 1.00 chain {VPWR n Y}}}}
    }
}
