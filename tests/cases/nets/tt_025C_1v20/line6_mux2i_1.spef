// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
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

*D_NET n1 13.6439851295
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 1.1290883388
2 n1:1 2.24367007149
3 n1:2 2.442658288
4 n1:3 2.33009663407
5 n1:4 2.06032136936
6 n1:5 2.24822585917
7 load1:A 1.18992456858
*RES
1 driver:Y n1:1 14037.3119749
2 n1:1 n1:2 13856.9596068
3 n1:2 n1:3 16511.2190895
4 n1:3 n1:4 12457.5446999
5 n1:4 n1:5 13157.2569381
6 n1:5 load1:A 14793.6541559
*END
