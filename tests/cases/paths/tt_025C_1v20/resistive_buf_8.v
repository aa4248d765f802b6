// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// 10 fF at each driver pin, then 3 kohm to 0.5 fF and 3 kohm to 40 fF at the receiver, after every stage
module resistive_buf_8 (in, stage2_B, out);
    input in;
    input stage2_B;
    output out;
    wire n1;
    wire n2;

    sky130_fd_sc_hd__buf_8 stage1 (.A(in), .X(n1));
    sky130_fd_sc_hd__nand2_1 stage2 (.A(n1), .B(stage2_B), .Y(n2));
    sky130_fd_sc_hd__inv_1 stage3 (.A(n2), .Y(out));
endmodule
