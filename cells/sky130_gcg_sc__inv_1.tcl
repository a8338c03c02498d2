# sky130_gcg_sc__inv_1 -- inverter, Y = !A
gcg::gen::cell sky130_gcg_sc__inv_1 {
    pins {A input Y output}
    n {{w 0.65 chain {VGND A Y}}}
    p {{w 1.00 chain {VPWR A Y}}}
}
