// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line6_mux2i_1"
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

*D_NET n1 15.7920951672
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 1.30685209118
2 n1:1 2.59691365511
3 n1:2 2.82723059129
4 n1:3 2.69694722216
5 n1:4 2.38469851962
6 n1:5 2.60218670634
7 load1:A 1.37726638152
*RES
1 driver:Y n1:1 3846.71988524
2 n1:1 n1:2 3797.29695857
3 n1:2 n1:3 4524.6579199
4 n1:3 n1:4 3413.8077863
5 n1:4 n1:5 3605.55368362
6 n1:5 load1:A 4053.98438952
*END
