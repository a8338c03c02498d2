* sky130_gcg_sc__xnor2_1 -- hand-written LVS reference
.SUBCKT sky130_gcg_sc__xnor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* n1 = !(A & B)
XMN1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 n1 B m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP2 n1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* Y = !((A | B) & n1)
XMN3 p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 p B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 Y n1 p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 Y A s VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP4 s B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP5 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS sky130_gcg_sc__xnor2_1
