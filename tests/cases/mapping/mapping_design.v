`timescale 1ns / 1ps
module mapping_design (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        select,
    input  [3:0] c,
    input        enable,
    output [3:0] sum,
    output       carry_out,
    output [3:0] y
);
    wire [3:0] chosen;

    assign {carry_out, sum} = a + b + carry_in;
    assign chosen = select ? sum : c;
    assign y = (chosen & {4{enable}}) | (a & ~b);
endmodule
