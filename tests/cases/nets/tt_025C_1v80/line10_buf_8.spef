// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line10_buf_8"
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

*D_NET n1 57.4314633603
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 3.21919746023
2 n1:1 6.12362396925
3 n1:2 5.71029163005
4 n1:3 6.04761050117
5 n1:4 5.23439905542
6 n1:5 4.89786320885
7 n1:6 5.07854216092
8 n1:7 5.09802771692
9 n1:8 5.97025492095
10 n1:9 6.54860628395
11 load1:A 3.50304645257
*RES
1 driver:X n1:1 343.744308546
2 n1:1 n1:2 310.133222457
3 n1:2 n1:3 299.608886319
4 n1:3 n1:4 346.151964255
5 n1:4 n1:5 212.774571377
6 n1:5 n1:6 310.21683343
7 n1:6 n1:7 232.067380289
8 n1:7 n1:8 312.297491438
9 n1:8 n1:9 325.203368636
10 n1:9 load1:A 374.053563201
*END
