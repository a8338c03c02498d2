* sky130_gcg_sc__dfxtp_1 -- positive-edge D flip-flop (hand-written; the LVS reference)
.SUBCKT sky130_gcg_sc__dfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock phases: ckb = !CLK, ck = !ckb
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* D inverter
XMN3 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 db D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: transmission gate db -> m (open while CLK is low)
XMN4 db ckb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 db ck m VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: clocked feedback mb -> m (while CLK is high), the clock device
* at the rail
XMN5 m mb n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n1 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m mb p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP6 p1 ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: inverter m -> mb
XMN7 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: transmission gate mb -> s (open while CLK is high)
XMN8 mb ck s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 mb ckb s VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: clocked feedback sb -> s (while CLK is low), the clock device at
* the rail
XMN9 s sb n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n2 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 s sb p2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP10 p2 ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: inverter s -> sb
XMN11 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output inverter sb -> Q
XMN12 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS sky130_gcg_sc__dfxtp_1
