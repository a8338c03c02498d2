// gcg_sreg8 -- the secure register block (issue 8): gcg_reg8's register,
// q <= d ^ (q & en), built of eight sky130_gcg_sc__sdfxtp_1 (its config
// keeps dfflibmap off dfxtp_1), clocked by clk through a clock tree of
// buf_2 built by the flow's clock tree synthesis.
module gcg_sreg8 (clk, en, d, q);
  input        clk;
  input        en;
  input  [7:0] d;
  output [7:0] q;
  reg    [7:0] q;
  always @(posedge clk)
    q <= d ^ (q & {8{en}});
endmodule
