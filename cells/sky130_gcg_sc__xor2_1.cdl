* sky130_gcg_sc__xor2_1 -- hand-written LVS reference
.SUBCKT sky130_gcg_sc__xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* n1 = !(A | B)
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP2 n1 B m VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* X = !((A & B) | n1)
XMN3 X A s VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 p A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP4 p B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP5 X n1 p VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS sky130_gcg_sc__xor2_1
