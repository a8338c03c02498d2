* sky130_gcg_sc__buf_2 -- hand-written LVS reference
.SUBCKT sky130_gcg_sc__buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS sky130_gcg_sc__buf_2
