# an inverter from devices and nets: three sites, pins on tracks
set c [gcg::gen::cell gcg_case_inv {
    pins {A input Y output}
    n {{w 0.65 chain {VGND A Y}}}
    p {{w 1.00 chain {VPWR A Y}}}
}]
list [dict get $c sites] [dict get $c ports]
