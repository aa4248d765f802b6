// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// ebufn_2 enabled with 0.5 fF of wire and one inv_1 input on Z, the case of design review R1
module ebufn_light (in, stage2_TE_B, out);
    input in;
    input stage2_TE_B;
    output out;
    wire n1;
    wire n2;

    sky130_fd_sc_hd__inv_1 stage1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__ebufn_2 stage2 (.A(n1), .TE_B(stage2_TE_B), .Z(n2));
    sky130_fd_sc_hd__inv_1 stage3 (.A(n2), .Y(out));
endmodule
