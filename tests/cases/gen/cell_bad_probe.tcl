# a probe on a pin is refused: a probe names an internal net
gcg::gen::cell gcg_case_bad_probe {
    pins {A input Y output}
    probes {Y}
    n {{w 0.65 chain {VGND A Y}}}
    p {{w 1.00 chain {VPWR A Y}}}
}
