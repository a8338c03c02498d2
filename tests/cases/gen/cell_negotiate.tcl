# the xor2 of the library routed by the negotiating router
set c [gcg::gen::cell gcg_case_xor_nc {
    pins {A input B input X output}
    route negotiate
    n {{w 0.65 chain {n1 A VGND B n1}} {w 0.65 chain {X A s B VGND n1 X}}}
    p {{w 1.00 chain {VPWR A m B n1}} {w 1.00 chain {p A VPWR B p n1 X}}}
}]
list [dict get $c sites] [dict get $c ports]
