# a pin that no device touches
gcg::gen::cell gcg_case_pin_nowhere {
    pins {A input Z output}
    n {{w 0.65 chain {VGND A Y}}}
    p {{w 1.00 chain {VPWR A Y}}}
}
