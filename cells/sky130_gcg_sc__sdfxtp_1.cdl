* sky130_gcg_sc__sdfxtp_1 -- secure positive-edge D flip-flop: two master-slave
* stages and a detector-generator, exactly one stage toggles per rising edge
* (hand-written; the LVS reference)
.SUBCKT sky130_gcg_sc__sdfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* ---- DFF1: stores D, Q = s1 ----
* clock phases ckb1 = !CLK, ck1 = !ckb1
XMN1 ckb1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 ck1 ckb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 ck1 ckb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* D inverter
XMN3 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 db D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: transmission gate db -> m1 (CLK low), clocked feedback mb1 -> m1
XMN4 db ckb1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 db ck1 m1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN5 m1 mb1 n11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n11 ck1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m1 mb1 p11 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP6 p11 ckb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN7 mb1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: transmission gate mb1 -> s1 (CLK high), clocked feedback sb1 -> s1
XMN8 mb1 ck1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 mb1 ckb1 s1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN9 s1 sb1 n12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n12 ckb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 s1 sb1 p12 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP10 p12 ck1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN11 sb1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 sb1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output inverter Q = !sb1
XMN12 Q sb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 Q sb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* ---- detector-generator: t = D ^ Q, x2 = !(t ^ q2) ----
* xor: xn = !(D | Q), t = !((D & Q) | xn)
XMN20 xn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN21 xn Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 xm D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP21 xn Q xm VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN22 t D xs VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN23 xs Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 t xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP22 xp D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP23 xp Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP24 t xn xp VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* xnor: yn = !(t & q2), x2 = !((t | q2) & yn)
XMN30 ym t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN31 yn q2 ym VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP30 yn t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP31 yn q2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN32 yp t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN33 yp q2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN34 x2 yn yp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP32 x2 t ys VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP33 ys q2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP34 x2 yn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* ---- DFF2: stores q2 = s2, takes x2 ----
XMN40 ckb2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP40 ckb2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN41 ck2 ckb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP41 ck2 ckb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN42 xb x2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP42 xb x2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN43 xb ckb2 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP43 xb ck2 m2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN44 m2 mb2 n21 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN45 n21 ck2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP44 m2 mb2 p21 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP45 p21 ckb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN46 mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP46 mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN47 mb2 ck2 s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP47 mb2 ckb2 s2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN48 s2 sb2 n22 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN49 n22 ckb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP48 s2 sb2 p22 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMP49 p22 ck2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN50 sb2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP50 sb2 s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output inverter q2 = !sb2 (to the detector)
XMN51 q2 sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP51 q2 sb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS sky130_gcg_sc__sdfxtp_1
