// a netlist with a cell that the library CDL does not define
module bad_cell (a, y, VSS, VDD);
  input a;
  output y;
  inout VSS;
  inout VDD;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
endmodule
