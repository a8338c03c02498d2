// dff_path -- one sky130_gcg_sc__dfxtp_1 between ports, for the OpenSTA
// test of the register's tables (tests/sta.test): d -> D, clk -> CLK, Q -> q
module dff_path (clk, d, q);
    input  clk, d;
    output q;
    sky130_gcg_sc__dfxtp_1 r1 (.CLK(clk), .D(d), .Q(q));
endmodule
