# sky130_gcg_sc__nand2_1 -- Y = !(A & B)
#   n row: VGND -A- n1 -B- Y      two nfets in series
#   p row: Y -A- VPWR -B- Y       two pfets in parallel sharing VPWR
gcg::gen::cell sky130_gcg_sc__nand2_1 {
    pins {A input B input Y output}
    n {{w 0.65 chain {VGND A n1 B Y}}}
    p {{w 1.00 chain {Y A VPWR B Y}}}
}
