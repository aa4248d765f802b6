// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// nand2_1 stages on nets of 10 aF of wire, each driving one more inv_1 input and the last two, every inv_1 driving 0.1 fF, the path ending on those inputs
module receivers_fanout_nand2_1 (in, stage1_B, stage2_B, stage3_B, out);
    input in;
    input stage1_B;
    input stage2_B;
    input stage3_B;
    output out;
    wire n1;
    wire n2;
    wire fanout1_1_Y;
    wire fanout2_1_Y;
    wire fanout3_1_Y;
    wire fanout3_2_Y;

    sky130_fd_sc_hd__nand2_1 stage1 (.A(in), .B(stage1_B), .Y(n1));
    sky130_fd_sc_hd__nand2_1 stage2 (.A(n1), .B(stage2_B), .Y(n2));
    sky130_fd_sc_hd__nand2_1 stage3 (.A(n2), .B(stage3_B), .Y(out));
    sky130_fd_sc_hd__inv_1 fanout1_1 (.A(n1), .Y(fanout1_1_Y));
    sky130_fd_sc_hd__inv_1 fanout2_1 (.A(n2), .Y(fanout2_1_Y));
    sky130_fd_sc_hd__inv_1 fanout3_1 (.A(out), .Y(fanout3_1_Y));
    sky130_fd_sc_hd__inv_1 fanout3_2 (.A(out), .Y(fanout3_2_Y));
endmodule
