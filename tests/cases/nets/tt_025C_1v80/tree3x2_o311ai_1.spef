// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tree3x2_o311ai_1"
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

*D_NET n1 8.39952065899
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.943240454199
2 n1:2 1.98345961406
3 n1:1 2.06597017797
4 n1:3 0.708401282947
5 load1:A 0.391680664653
6 n1:4 0.679563215065
7 load2:A 0.333299542804
8 n1:5 0.828336217419
9 load3:A 0.465569489865
*RES
1 driver:Y n1:2 3938.93388365
2 n1:2 n1:1 4343.91302555
3 n1:1 n1:3 1322.6124574
4 n1:3 load1:A 1635.642571
5 n1:1 n1:4 1445.98305265
6 n1:4 load2:A 1391.8453738
7 n1:1 n1:5 1514.89914227
8 n1:5 load3:A 1944.19930853
*END
