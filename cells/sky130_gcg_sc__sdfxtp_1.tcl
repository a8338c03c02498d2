# sky130_gcg_sc__sdfxtp_1 -- secure positive-edge D flip-flop (reference
# 000_fa75a9597fb14ff3.txt, section 3.1): Q = D sampled on the rising edge
# of CLK, by two master-slave stages of which exactly one toggles on every
# rising edge, whatever the data:
#   DFF1 stores D (its slave s1, Q = s1): it toggles when D differs from Q;
#   DFF2 stores q2 (its slave s2, q2 = s2) and takes x2, the detector-
#   generator's output: x2 = !(t ^ q2) with t = D ^ Q, so x2 = !q2 (DFF2
#   toggles) when D equals Q, and x2 = q2 (DFF2 holds) when DFF1 toggles.
# Each stage is the library's transmission-gate master-slave register
# (dfxtp_1: ckb = !CLK, ck = !ckb; a master transparent while CLK is low,
# a slave while it is high, each with a clocked feedback) with its own
# clock phases, its own input inverter and output inverter (Q = !sb1,
# q2 = !sb2), at dfxtp_1's sizes.
#
# Balance: what the cell does by design is the one toggle per edge: on
# every edge one slave (and its output inverter) changes, and DFF2's
# master toggles back to !q2 every cycle once CLK falls (after an edge D
# equals Q, so x2 = !q2).  What is not balanced in the cell, each
# measured in reports/energy.md (class means, NSD):
#   - a toggle up and a toggle down: the output node that rises draws
#     from the supply (Q's 8.4 fF of the bench: 27 fJ at 1.8 V, on class
#     01 only); complementary stage outputs with a dummy load of the
#     stated Q load on Qd, q2 and q2d (three loads of about 8 fF, some
#     twelve gate columns) do not fit: the cell must stay narrower than
#     a row's gap between taps (rules/sky130_gcg.tcl tap distance: 57
#     sites), and this one takes 56;
#   - DFF2's load (the xnor's input) against Q's external load;
#   - the detector switches when D changes: D is single-rail, so its
#     inverter and the xor see D's edges, and x2 moves DFF2's master back
#     to q2 when DFF1 toggles.
# Parts, left to right (generator/cell.tcl, parts: each wired alone, the
# nets between them crossing each cut on a row of their own): DFF1 drawn
# mirrored (Q and ck1, slave, master, then the CLK and D inverters next to
# the detector); the detector (xor t = D ^ Q, xnor x2 = !(t ^ q2)); DFF2
# (the CLK and x2 inverters next to the detector, master, slave, ck2 and
# q2).  DFF1 keeps a column more between its strips (gap 3): there the
# negotiating router settles in some twenty rounds.  probes: each stage's
# stored value (s1, s2: the energy bench's toggle count reads them) and
# the nets the toggle check's damaged netlists use (x2, q2, sb2).
gcg::gen::cell sky130_gcg_sc__sdfxtp_1 {
    pins {CLK input D input Q output}
    probes {s1 s2 x2 q2 sb2}
    parts {
        dff1 {
            route negotiate
            gap 3
            n {{w 0.65 chain {Q sb1 VGND ckb1 ck1}}
               {w 0.42 chain {sb1 s1 VGND ckb1 n12 sb1 s1 ck1 mb1}}
               {w 0.42 chain {mb1 m1 VGND ck1 n11 mb1 m1 ckb1 db}}
               {w 0.42 chain {db D VGND CLK ckb1}}}
            p {{w 1.00 chain {Q sb1 VPWR ckb1 ck1}}
               {w 0.64 chain {sb1 s1 VPWR ck1 p12 sb1 s1 ckb1 mb1}}
               {w 0.64 chain {mb1 m1 VPWR ckb1 p11 mb1 m1 ck1 db}}
               {w 0.64 chain {db D VPWR CLK ckb1}}}
        }
        det {
            n {{w 0.42 chain {xn D VGND Q xn}}
               {w 0.42 chain {t D xs Q VGND xn t}}
               {w 0.42 chain {VGND t ym q2 yn}}
               {w 0.42 chain {yp t VGND q2 yp yn x2}}}
            p {{w 0.64 chain {VPWR D xm Q xn}}
               {w 0.64 chain {xp D VPWR Q xp xn t}}
               {w 0.64 chain {yn t VPWR q2 yn}}
               {w 0.64 chain {x2 t ys q2 VPWR yn x2}}}
        }
        dff2 {
            route negotiate
            gap 2
            n {{w 0.42 chain {ckb2 CLK VGND x2 xb}}
               {w 0.42 chain {xb ckb2 m2 mb2 n21 ck2 VGND m2 mb2}}
               {w 0.42 chain {mb2 ck2 s2 sb2 n22 ckb2 VGND s2 sb2}}
               {w 0.65 chain {ck2 ckb2 VGND sb2 q2}}}
            p {{w 0.64 chain {ckb2 CLK VPWR x2 xb}}
               {w 0.64 chain {xb ck2 m2 mb2 p21 ckb2 VPWR m2 mb2}}
               {w 0.64 chain {mb2 ckb2 s2 sb2 p22 ck2 VPWR s2 sb2}}
               {w 1.00 chain {ck2 ckb2 VPWR sb2 q2}}}
        }
    }
}
