// tests/cases/equiv: a two-bit register with en-gated feedback, the RTL
// (gold) of the sequential equivalence tests: q <= d ^ (q & en)
module reg2 (clk, en, d, q);
  input        clk;
  input        en;
  input  [1:0] d;
  output [1:0] q;
  reg    [1:0] q;
  always @(posedge clk)
    q <= d ^ (q & {2{en}});
endmodule
