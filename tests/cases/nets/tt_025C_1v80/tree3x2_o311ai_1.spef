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

*D_NET n1 8.87382159216
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.996502996884
2 n1:2 2.09546085604
3 n1:1 2.18263059505
4 n1:3 0.74840301676
5 load1:A 0.413797939232
6 n1:4 0.717936531846
7 load2:A 0.352120174432
8 n1:5 0.875110391429
9 load3:A 0.491859090483
*RES
1 driver:Y n1:2 3946.14581279
2 n1:2 n1:1 4351.86644488
3 n1:1 n1:3 1325.03407391
4 n1:3 load1:A 1638.63732507
5 n1:1 n1:4 1448.63055261
6 n1:4 load2:A 1394.39375123
7 n1:1 n1:5 1517.67282307
8 n1:5 load3:A 1947.75900972
*END
