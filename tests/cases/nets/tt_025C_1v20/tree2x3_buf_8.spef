// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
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

*D_NET n1 50.5303209213
*CONN
*I driver:X O
*I load1:A I
*I load2:A I
*CAP
1 driver:X 4.54802599699
2 n1:2 10.6801283329
3 n1:1 11.1840598281
4 n1:3 4.79966085958
5 n1:4 5.25746208231
6 load1:A 3.04482421555
7 n1:5 4.51167153376
8 n1:6 4.2756125532
9 load2:A 2.22887551891
*RES
1 driver:X n1:2 1071.83002317
2 n1:2 n1:1 1445.14815726
3 n1:1 n1:3 609.681852338
4 n1:3 n1:4 521.450778333
5 n1:4 load1:A 717.571537995
6 n1:1 n1:5 580.909344719
7 n1:5 n1:6 482.35304819
8 n1:6 load2:A 525.277494161
*END
