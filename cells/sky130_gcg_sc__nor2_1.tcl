# sky130_gcg_sc__nor2_1 -- Y = !(A | B)
#   n row: Y -A- VGND -B- Y       two nfets in parallel sharing VGND
#   p row: VPWR -A- n1 -B- Y      two pfets in series
gcg::gen::cell sky130_gcg_sc__nor2_1 {
    pins {A input B input Y output}
    n {{w 0.65 chain {Y A VGND B Y}}}
    p {{w 1.00 chain {VPWR A n1 B Y}}}
}
