# sky130_gcg_sc__buf_2 -- buffer, X = A
#   an input inverter (A -> n1) and a two-finger output inverter (n1 -> X)
#   sharing the rail contact between them
gcg::gen::cell sky130_gcg_sc__buf_2 {
    pins {A input X output}
    n {{w 0.65 chain {n1 A VGND n1 X n1 VGND}}}
    p {{w 1.00 chain {n1 A VPWR n1 X n1 VPWR}}}
}
