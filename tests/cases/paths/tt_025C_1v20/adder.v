// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// fa_1 carry into the sum input of a second fa_1, whose sum has both senses
module adder (in, stage1_B, stage1_CIN, stage2_A, stage2_B, stage3_B, out);
    input in;
    input stage1_B;
    input stage1_CIN;
    input stage2_A;
    input stage2_B;
    input stage3_B;
    output out;
    wire n1;
    wire n2;
    wire stage1_SUM;
    wire stage2_COUT;
    wire fanout2_1_Y;

    sky130_fd_sc_hd__fa_1 stage1 (.A(in), .B(stage1_B), .CIN(stage1_CIN), .COUT(n1), .SUM(stage1_SUM));
    sky130_fd_sc_hd__fa_1 stage2 (.A(stage2_A), .B(stage2_B), .CIN(n1), .COUT(stage2_COUT), .SUM(n2));
    sky130_fd_sc_hd__nand2_1 stage3 (.A(n2), .B(stage3_B), .Y(out));
    sky130_fd_sc_hd__inv_1 fanout2_1 (.A(n2), .Y(fanout2_1_Y));
endmodule
