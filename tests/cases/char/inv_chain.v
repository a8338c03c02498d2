// inv_chain -- three sky130_gcg_sc__inv_1 in a chain, for the OpenSTA test
// (tests/sta.test): in -> u1 -> n1 -> u2 -> n2 -> u3 -> out
module inv_chain (in, out);
    input  in;
    output out;
    wire n1, n2;
    sky130_gcg_sc__inv_1 u1 (.A(in), .Y(n1));
    sky130_gcg_sc__inv_1 u2 (.A(n1), .Y(n2));
    sky130_gcg_sc__inv_1 u3 (.A(n2), .Y(out));
endmodule
