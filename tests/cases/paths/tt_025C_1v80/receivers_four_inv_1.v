// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// inv_1 stages on nets of 10 aF of wire, each driving four inv_1 inputs that drive 0.1 fF each, the path ending on those inputs
module receivers_four_inv_1 (in, out);
    input in;
    output out;
    wire n1;
    wire n2;
    wire fanout1_1_Y;
    wire fanout1_2_Y;
    wire fanout1_3_Y;
    wire fanout2_1_Y;
    wire fanout2_2_Y;
    wire fanout2_3_Y;
    wire fanout3_1_Y;
    wire fanout3_2_Y;
    wire fanout3_3_Y;
    wire fanout3_4_Y;

    sky130_fd_sc_hd__inv_1 stage1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__inv_1 stage2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 stage3 (.A(n2), .Y(out));
    sky130_fd_sc_hd__inv_1 fanout1_1 (.A(n1), .Y(fanout1_1_Y));
    sky130_fd_sc_hd__inv_1 fanout1_2 (.A(n1), .Y(fanout1_2_Y));
    sky130_fd_sc_hd__inv_1 fanout1_3 (.A(n1), .Y(fanout1_3_Y));
    sky130_fd_sc_hd__inv_1 fanout2_1 (.A(n2), .Y(fanout2_1_Y));
    sky130_fd_sc_hd__inv_1 fanout2_2 (.A(n2), .Y(fanout2_2_Y));
    sky130_fd_sc_hd__inv_1 fanout2_3 (.A(n2), .Y(fanout2_3_Y));
    sky130_fd_sc_hd__inv_1 fanout3_1 (.A(out), .Y(fanout3_1_Y));
    sky130_fd_sc_hd__inv_1 fanout3_2 (.A(out), .Y(fanout3_2_Y));
    sky130_fd_sc_hd__inv_1 fanout3_3 (.A(out), .Y(fanout3_3_Y));
    sky130_fd_sc_hd__inv_1 fanout3_4 (.A(out), .Y(fanout3_4_Y));
endmodule
