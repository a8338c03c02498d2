* sky130_gcg_sc__inv_1 -- inverter, Y = !A (hand-written; the LVS reference)
.SUBCKT sky130_gcg_sc__inv_1 A VGND VNB VPB VPWR Y
MMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 M=1
MMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 M=1
.ENDS sky130_gcg_sc__inv_1
