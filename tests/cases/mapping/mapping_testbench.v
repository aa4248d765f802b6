`timescale 1ns / 1ps
module mapping_testbench;
    // All 2^15 input vectors in counting order, each held 100 ns. The netlist's outputs must
    // not move later than 50 ns into a vector; a later move means the period is too short for
    // the models' delays, and the bench fails rather than compare outputs that may not have settled.
    localparam PERIOD = 100.0;
    localparam SETTLED = 50.0;
    localparam VECTORS = 1 << 15;

    reg [14:0] vector;
    wire [3:0] a = vector[3:0];
    wire [3:0] b = vector[7:4];
    wire carry_in = vector[8];
    wire select = vector[9];
    wire [3:0] c = vector[13:10];
    wire enable = vector[14];
    wire [3:0] sum_rtl, y_rtl, sum_mapped, y_mapped;
    wire carry_out_rtl, carry_out_mapped;

    mapping_design rtl (
        .a(a), .b(b), .carry_in(carry_in), .select(select), .c(c), .enable(enable),
        .sum(sum_rtl), .carry_out(carry_out_rtl), .y(y_rtl)
    );
    mapping_design_mapped mapped (
        .a(a), .b(b), .carry_in(carry_in), .select(select), .c(c), .enable(enable),
        .sum(sum_mapped), .carry_out(carry_out_mapped), .y(y_mapped)
    );

    wire [8:0] expected = {carry_out_rtl, sum_rtl, y_rtl};
    wire [8:0] actual = {carry_out_mapped, sum_mapped, y_mapped};
    realtime last_change = 0.0;
    always @(actual) last_change = $realtime;

    integer count;
    integer mismatches = 0;
    integer unsettled = 0;
    realtime start;
    realtime latest = 0.0;

    initial begin
        for (count = 0; count < VECTORS; count = count + 1) begin
            vector = count;
            start = $realtime;
            #(PERIOD);
            if (actual !== expected) mismatches = mismatches + 1;
            if (last_change - start > SETTLED) unsettled = unsettled + 1;
            if (last_change - start > latest) latest = last_change - start;
        end
        $display("mapping: vectors %0d mismatches %0d unsettled %0d latest %.3f ns",
                 count, mismatches, unsettled, latest);
        $finish;
    end
endmodule
