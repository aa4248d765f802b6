// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// an input near the slow end of the transition axis into a2bb2o_2 and a tree of four loads
module slow_a2bb2o_2 (in, stage1_A2_N, stage1_B1, stage1_B2, stage3_A2, stage3_A3, stage3_B1, stage3_C1, out);
    input in;
    input stage1_A2_N;
    input stage1_B1;
    input stage1_B2;
    input stage3_A2;
    input stage3_A3;
    input stage3_B1;
    input stage3_C1;
    output out;
    wire n1;
    wire n2;
    wire fanout1_1_Y;
    wire fanout1_2_Y;
    wire fanout1_3_Y;

    sky130_fd_sc_hd__a2bb2o_2 stage1 (.A1_N(in), .A2_N(stage1_A2_N), .B1(stage1_B1), .B2(stage1_B2), .X(n1));
    sky130_fd_sc_hd__inv_1 stage2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__o311ai_1 stage3 (.A1(n2), .A2(stage3_A2), .A3(stage3_A3), .B1(stage3_B1), .C1(stage3_C1), .Y(out));
    sky130_fd_sc_hd__inv_1 fanout1_1 (.A(n1), .Y(fanout1_1_Y));
    sky130_fd_sc_hd__inv_1 fanout1_2 (.A(n1), .Y(fanout1_2_Y));
    sky130_fd_sc_hd__inv_1 fanout1_3 (.A(n1), .Y(fanout1_3_Y));
endmodule
