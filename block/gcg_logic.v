// gcg_logic -- the routed block: a small combinational function of four
// inputs, synthesized by yosys from this RTL onto sky130_gcg_sc.  Each
// output needs a different gate of the library (xor2, xnor2, nand2, nor2,
// inv), the constant outputs need the tie cell (TIEHI/TIELO), and the
// flow's port buffering and repair_design add buf_2.
module gcg_logic (a, b, c, d, p, q, n, r, s, t, hi, lo);
  input  a, b, c, d;
  output p;   // parity of a, b
  output q;   // c equals d
  output n;   // not both a and c
  output r;   // neither b nor d
  output s;   // not a
  output t;   // parity of all four
  output hi, lo;
  assign p  = a ^ b;
  assign q  = ~(c ^ d);
  assign n  = ~(a & c);
  assign r  = ~(b | d);
  assign s  = ~a;
  assign t  = ^{a, b, c, d};
  assign hi = 1'b1;
  assign lo = 1'b0;
endmodule
