# an inverter routed by the negotiating router: the gate to its pin's
# access point, the two drains joined, both pins on li1 tracks
set c [gcg::gen::cell gcg_case_inv_nc {
    pins {A input Y output}
    route negotiate
    n {{w 0.65 chain {VGND A Y}}}
    p {{w 1.00 chain {VPWR A Y}}}
}]
list [dict get $c sites] [dict get $c ports]
