* sky130_gcg_sc__conb_1 -- hand-written LVS reference
.SUBCKT sky130_gcg_sc__conb_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS sky130_gcg_sc__conb_1
