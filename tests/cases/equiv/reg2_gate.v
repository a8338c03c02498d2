// tests/cases/equiv: reg2 as a gate netlist of the library's nand2 and
// xnor2 and the test flip-flop case_dff (tests/cases/equiv/case_dff.v):
// D = xnor(d, nand(q, en)) = d ^ (q & en)
module reg2 (clk, en, d, q);
  input clk;
  input en;
  input [1:0] d;
  output [1:0] q;
  wire n0, n1, x0, x1;
  sky130_gcg_sc__nand2_1 u_n0 (.A(q[0]), .B(en), .Y(n0));
  sky130_gcg_sc__nand2_1 u_n1 (.A(q[1]), .B(en), .Y(n1));
  sky130_gcg_sc__xnor2_1 u_x0 (.A(d[0]), .B(n0), .Y(x0));
  sky130_gcg_sc__xnor2_1 u_x1 (.A(d[1]), .B(n1), .Y(x1));
  case_dff \q[0]$_DFF_P_  (.CLK(clk), .D(x0), .Q(q[0]));
  case_dff \q[1]$_DFF_P_  (.CLK(clk), .D(x1), .Q(q[1]));
endmodule
