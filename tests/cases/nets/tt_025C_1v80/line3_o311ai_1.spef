// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line3_o311ai_1"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 13.7758338738
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 2.05886255735
2 n1:1 4.54865081677
3 n1:2 4.82905437954
4 load1:A 2.33926612012
*RES
1 driver:Y n1:1 3040.81950044
2 n1:1 n1:2 3677.27154208
3 n1:2 load1:A 3454.95915178
*END
