// gcg_reg8 -- the routed register block: eight sky130_gcg_sc__dfxtp_1
// clocked by clk (its tree built of buf_2 by the flow's clock tree
// synthesis), each loading its input bit XORed with its own output while
// en is high: q <= d ^ (q & en).  yosys synthesizes this RTL onto the
// library (dfflibmap maps the register onto the flip-flop of the
// Liberty file; the gates onto xor2/nand2/nor2/inv).
module gcg_reg8 (clk, en, d, q);
  input        clk;
  input        en;
  input  [7:0] d;
  output [7:0] q;
  reg    [7:0] q;
  always @(posedge clk)
    q <= d ^ (q & {8{en}});
endmodule
