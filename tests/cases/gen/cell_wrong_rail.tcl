# a VPWR contact on the nfet row is refused
gcg::gen::cell gcg_case_wrong_rail {
    pins {A input Y output}
    n {{w 0.65 chain {VPWR A Y}}}
    p {{w 1.00 chain {VPWR A Y}}}
}
