* sky130_gcg_sc__fill_2 -- filler, no device
.SUBCKT sky130_gcg_sc__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS sky130_gcg_sc__fill_2
