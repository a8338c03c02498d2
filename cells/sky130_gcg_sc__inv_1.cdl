* sky130_gcg_sc__inv_1 -- inverter, Y = !A (hand-written; the LVS reference)
* kit devices are subcircuits (X), sizes in microns
.SUBCKT sky130_gcg_sc__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS sky130_gcg_sc__inv_1
