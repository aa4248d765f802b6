// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// 2 fF at each driver pin, then four segments of 1 kohm to 1, 1, 1 and 40 fF, after every stage
module resistive_inv_1 (in, out);
    input in;
    output out;
    wire n1;
    wire n2;

    sky130_fd_sc_hd__inv_1 stage1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__inv_1 stage2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 stage3 (.A(n2), .Y(out));
endmodule
