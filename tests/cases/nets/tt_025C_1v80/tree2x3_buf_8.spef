// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tree2x3_buf_8"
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

*D_NET n1 55.7037457098
*CONN
*I driver:X O
*I load1:A I
*I load2:A I
*CAP
1 driver:X 5.01366464726
2 n1:2 11.773587461
3 n1:1 12.3291127646
4 n1:3 5.29106253712
5 n1:4 5.79573463166
6 load1:A 3.35656118429
7 n1:5 4.97358812017
8 n1:6 4.71336081139
9 load2:A 2.45707355228
*RES
1 driver:X n1:2 352.311782572
2 n1:2 n1:1 475.02189
3 n1:1 n1:3 200.403138142
4 n1:3 n1:4 171.401480894
5 n1:4 load1:A 235.86660404
6 n1:1 n1:5 190.945581226
7 n1:5 n1:6 158.550011254
8 n1:6 load2:A 172.659326863
*END
