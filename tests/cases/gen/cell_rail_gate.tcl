# a gate on a rail net is refused (a tie cell does that)
gcg::gen::cell gcg_case_rail_gate {
    pins {Y output}
    n {{w 0.65 chain {VGND VPWR Y}}}
    p {{w 1.00 chain {VPWR VGND Y}}}
}
