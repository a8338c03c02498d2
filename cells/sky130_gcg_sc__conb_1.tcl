# sky130_gcg_sc__conb_1 -- constant outputs HI = 1 and LO = 0 (tie cell)
#   the pfet pulls HI to VPWR with its gate on LO; the nfet pulls LO to
#   VGND with its gate on HI: one column with a split gate
gcg::gen::cell sky130_gcg_sc__conb_1 {
    pins {HI output LO output}
    n {{w 0.42 chain {VGND HI LO}}}
    p {{w 0.42 chain {HI LO VPWR}}}
}
