# sky130_gcg_sc__dfxtp_1 -- positive-edge D flip-flop, Q = D sampled on the
# rising edge of CLK (the plain master-slave register of the library).
#   ckb = !CLK, ck = !ckb (local clock phases)
#   db = !D; master: transmission gate db -> m open while CLK is low (n ckb,
#   p ck), inverter m -> mb, clocked feedback mb -> m while CLK is high
#   slave: transmission gate mb -> s open while CLK is high (n ck, p ckb),
#   inverter s -> sb, clocked feedback sb -> s while CLK is low
#   output inverter sb -> Q
#   strip 1: the CLK inverter, the D inverter, master and slave in one chain
#   strip 2: the output inverter and the ck inverter (wider)
gcg::gen::cell sky130_gcg_sc__dfxtp_1 {
    pins {CLK input D input Q output}
    n {{w 0.42 chain {ckb CLK VGND D db ckb m ck n1 mb VGND m mb ck s ckb n2 sb VGND s sb}}
       {w 0.65 chain {ck ckb VGND sb Q}}}
    p {{w 0.64 chain {ckb CLK VPWR D db ck m ckb p1 mb VPWR m mb ckb s ck p2 sb VPWR s sb}}
       {w 1.00 chain {ck ckb VPWR sb Q}}}
}
