module ebufn_light (in, enable_b, out);
    input in;
    input enable_b;
    output out;
    wire buffer_input;
    wire buffer_output;

    sky130_fd_sc_hd__inv_1 first (.A(in), .Y(buffer_input));
    sky130_fd_sc_hd__ebufn_2 buffer (.A(buffer_input), .TE_B(enable_b), .Z(buffer_output));
    sky130_fd_sc_hd__inv_1 last (.A(buffer_output), .Y(out));
endmodule
