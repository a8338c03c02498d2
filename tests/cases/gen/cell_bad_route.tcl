# a router the generator does not have
gcg::gen::cell gcg_case_bad_route {
    pins {A input Y output}
    route maze
    n {{w 0.65 chain {VGND A Y}}}
    p {{w 1.00 chain {VPWR A Y}}}
}
