// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// buf_8 into a line of 5 kohm and 40 fF with two more buf_8 inputs tapped along it
module shielded_buf_8 (in, stage2_B, out);
    input in;
    input stage2_B;
    output out;
    wire n1;
    wire n2;
    wire fanout1_1_X;
    wire fanout1_2_X;

    sky130_fd_sc_hd__buf_8 stage1 (.A(in), .X(n1));
    sky130_fd_sc_hd__nand2_1 stage2 (.A(n1), .B(stage2_B), .Y(n2));
    sky130_fd_sc_hd__inv_1 stage3 (.A(n2), .Y(out));
    sky130_fd_sc_hd__buf_8 fanout1_1 (.A(n1), .X(fanout1_1_X));
    sky130_fd_sc_hd__buf_8 fanout1_2 (.A(n1), .X(fanout1_2_X));
endmodule
