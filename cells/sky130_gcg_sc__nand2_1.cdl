* sky130_gcg_sc__nand2_1 -- hand-written LVS reference
.SUBCKT sky130_gcg_sc__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS sky130_gcg_sc__nand2_1
