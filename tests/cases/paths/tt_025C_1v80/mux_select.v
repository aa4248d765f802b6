// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// mux2i_1 into a tree of three loads, then a mux2i_1 select input, which has both senses
module mux_select (in, stage1_A1, stage1_S, stage2_A0, stage2_A1, fanout1_1_B, fanout1_2_B, out);
    input in;
    input stage1_A1;
    input stage1_S;
    input stage2_A0;
    input stage2_A1;
    input fanout1_1_B;
    input fanout1_2_B;
    output out;
    wire n1;
    wire n2;
    wire fanout1_1_Y;
    wire fanout1_2_Y;

    sky130_fd_sc_hd__mux2i_1 stage1 (.A0(in), .A1(stage1_A1), .S(stage1_S), .Y(n1));
    sky130_fd_sc_hd__mux2i_1 stage2 (.A0(stage2_A0), .A1(stage2_A1), .S(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 stage3 (.A(n2), .Y(out));
    sky130_fd_sc_hd__nand2_1 fanout1_1 (.A(n1), .B(fanout1_1_B), .Y(fanout1_1_Y));
    sky130_fd_sc_hd__nand2_1 fanout1_2 (.A(n1), .B(fanout1_2_B), .Y(fanout1_2_Y));
endmodule
