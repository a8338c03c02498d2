// gcg_inv_chain -- the routed block of the spine: eight sky130_gcg_sc
// inverters in a chain from port a to port y (y = a).  Gate-level: the
// library has no gate that yosys/abc could map logic to, so the flow takes
// this netlist as it is (SYNTH_NETLIST_FILES).
module gcg_inv_chain (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;
  sky130_gcg_sc__inv_1 u1 (.A(a),  .Y(n1));
  sky130_gcg_sc__inv_1 u2 (.A(n1), .Y(n2));
  sky130_gcg_sc__inv_1 u3 (.A(n2), .Y(n3));
  sky130_gcg_sc__inv_1 u4 (.A(n3), .Y(n4));
  sky130_gcg_sc__inv_1 u5 (.A(n4), .Y(n5));
  sky130_gcg_sc__inv_1 u6 (.A(n5), .Y(n6));
  sky130_gcg_sc__inv_1 u7 (.A(n6), .Y(n7));
  sky130_gcg_sc__inv_1 u8 (.A(n7), .Y(y));
endmodule
