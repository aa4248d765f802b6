// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// a slow input into inv_1 whose receiver, a second inv_1, drives 0.75 of its max_capacitance
module slow_heavy_inv_1 (in, stage3_A0, stage3_S, out);
    input in;
    input stage3_A0;
    input stage3_S;
    output out;
    wire n1;
    wire n2;

    sky130_fd_sc_hd__inv_1 stage1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__inv_1 stage2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__mux2i_1 stage3 (.A0(stage3_A0), .A1(n2), .S(stage3_S), .Y(out));
endmodule
