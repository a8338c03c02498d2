// tests/cases/block: a netlist with vector ports (as the flow writes a
// block like gcg_reg8), for v2spice
module bus_ports (a,
    VSS,
    VDD,
    y);
 input [1:0] a;
 inout VSS;
 inout VDD;
 output [1:0] y;

 sky130_gcg_sc__inv_1 u0 (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(a[0]),
    .Y(y[0]));
 sky130_gcg_sc__inv_1 \u1$x  (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(a[1]),
    .Y(y[1]));
endmodule
