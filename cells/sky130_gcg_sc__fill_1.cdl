* sky130_gcg_sc__fill_1 -- filler, no device
.SUBCKT sky130_gcg_sc__fill_1 VGND VNB VPB VPWR
.ENDS sky130_gcg_sc__fill_1
