// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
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

*D_NET n1 55.5954309793
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 3.1162826043
2 n1:1 5.92785720242
3 n1:2 5.52773872744
4 n1:3 5.85427381675
5 n1:4 5.06706001166
6 n1:5 4.74128291431
7 n1:6 4.9161857223
8 n1:7 4.93504834256
9 n1:8 5.77939122506
10 n1:9 6.33925321363
11 load1:A 3.3910571989
*RES
1 driver:X n1:1 1054.84248023
2 n1:1 n1:2 951.700695674
3 n1:2 n1:3 919.404839253
4 n1:3 n1:4 1062.23081352
5 n1:4 n1:5 652.937811685
6 n1:5 n1:6 951.957271287
7 n1:6 n1:7 712.141335631
8 n1:7 n1:8 958.342152139
9 n1:8 n1:9 997.946204263
10 n1:9 load1:A 1147.85198921
*END
