# sky130_gcg_sc__xor2_1 -- X = A ^ B = !((A & B) | n1), n1 = !(A | B)
#   strip 1: the nor2 n1 (nfets in parallel, pfets in series)
#   strip 2: the AOI21 X = !(A&B | n1): nfets A-B in series beside n1,
#            pfets A || B in series with n1
gcg::gen::cell sky130_gcg_sc__xor2_1 {
    pins {A input B input X output}
    n {{w 0.65 chain {n1 A VGND B n1}} {w 0.65 chain {X A s B VGND n1 X}}}
    p {{w 1.00 chain {VPWR A m B n1}} {w 1.00 chain {p A VPWR B p n1 X}}}
}
