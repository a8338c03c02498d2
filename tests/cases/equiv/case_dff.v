// tests/cases/equiv: a positive-edge D flip-flop model for the sequential
// equivalence tests (the library's own flip-flop is not drawn yet)
module case_dff (CLK, D, Q
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input CLK, D;
  output Q;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  reg Q;
  always @(posedge CLK) Q <= D;
endmodule
