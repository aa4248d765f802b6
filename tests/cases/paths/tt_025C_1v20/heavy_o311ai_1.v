// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// o311ai_1 into a line whose off-path inv_1 drives 0.75 of its max_capacitance, and buf_8 into 0.75 of its own
module heavy_o311ai_1 (in, stage1_A, stage2_A2, stage2_A3, stage2_B1, stage2_C1, out);
    input in;
    input stage1_A;
    input stage2_A2;
    input stage2_A3;
    input stage2_B1;
    input stage2_C1;
    output out;
    wire n1;
    wire n2;
    wire fanout2_1_Y;

    sky130_fd_sc_hd__nand2_1 stage1 (.A(stage1_A), .B(in), .Y(n1));
    sky130_fd_sc_hd__o311ai_1 stage2 (.A1(n1), .A2(stage2_A2), .A3(stage2_A3), .B1(stage2_B1), .C1(stage2_C1), .Y(n2));
    sky130_fd_sc_hd__buf_8 stage3 (.A(n2), .X(out));
    sky130_fd_sc_hd__inv_1 fanout2_1 (.A(n2), .Y(fanout2_1_Y));
endmodule
