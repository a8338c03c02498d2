# sky130_gcg_sc__xnor2_1 -- Y = !(A ^ B) = !((A | B) & n1), n1 = !(A & B)
#   strip 1: the nand2 n1 (nfets in series, pfets in parallel)
#   strip 2: the OAI21 Y = !((A|B) & n1): nfets A || B in series with n1,
#            pfets A-B in series beside n1
gcg::gen::cell sky130_gcg_sc__xnor2_1 {
    pins {A input B input Y output}
    n {{w 0.65 chain {VGND A m B n1}} {w 0.65 chain {p A VGND B p n1 Y}}}
    p {{w 1.00 chain {n1 A VPWR B n1}} {w 1.00 chain {Y A s B VPWR n1 Y}}}
}
