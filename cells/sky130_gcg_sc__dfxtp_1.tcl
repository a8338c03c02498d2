# sky130_gcg_sc__dfxtp_1 -- positive-edge D flip-flop, Q = D sampled on the
# rising edge of CLK (the plain master-slave register of the library).
#   ckb = !CLK, ck = !ckb (local clock phases); db = !D
#   master: transmission gate db -> m, open while CLK is low (n ckb, p ck);
#     inverter m -> mb; clocked feedback mb -> m while CLK is high
#   slave: transmission gate mb -> s, open while CLK is high (n ck, p ckb);
#     inverter s -> sb; clocked feedback sb -> s while CLK is low
#   output inverter sb -> Q
# Strips: the CLK and D inverters; the master; the slave; the output and
# ck inverters (wider).  Each latch is one strip whose two clocked columns
# (split poly) have a shared column between them, and the strips are apart
# (a diffusion break), so every split column has room for its two poly
# contacts.  Routed by the negotiating router.
gcg::gen::cell sky130_gcg_sc__dfxtp_1 {
    pins {CLK input D input Q output}
    route negotiate
    n {{w 0.42 chain {ckb CLK VGND D db}}
       {w 0.42 chain {db ckb m mb n1 ck VGND m mb}}
       {w 0.42 chain {mb ck s sb n2 ckb VGND s sb}}
       {w 0.65 chain {ck ckb VGND sb Q}}}
    p {{w 0.64 chain {ckb CLK VPWR D db}}
       {w 0.64 chain {db ck m mb p1 ckb VPWR m mb}}
       {w 0.64 chain {mb ckb s sb p2 ck VPWR s sb}}
       {w 1.00 chain {ck ckb VPWR sb Q}}}
}
