# a chain with an even number of nets is not d0 g1 d1 ...
gcg::gen::cell gcg_case_bad_chain {
    pins {A input Y output}
    n {{w 0.65 chain {VGND A Y B}}}
    p {{w 1.00 chain {VPWR A Y}}}
}
