// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line12_mux2i_1"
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

*D_NET n1 3.12985852182
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.155844866148
2 n1:1 0.275579123091
3 n1:2 0.217326734347
4 n1:3 0.240494924008
5 n1:4 0.293580183435
6 n1:5 0.281185226129
7 n1:6 0.292287591959
8 n1:7 0.265862141366
9 n1:8 0.235829149492
10 n1:9 0.283862576576
11 n1:10 0.279524655629
12 n1:11 0.217945269739
13 load1:A 0.0905360799004
*RES
1 driver:Y n1:1 59153.8208534
2 n1:1 n1:2 45447.3667329
3 n1:2 n1:3 37043.0420176
4 n1:3 n1:4 54241.2845219
5 n1:4 n1:5 57192.5407064
6 n1:5 n1:6 49536.5476762
7 n1:6 n1:7 61406.6503886
8 n1:7 n1:8 39506.2758488
9 n1:8 n1:9 50007.069094
10 n1:9 n1:10 57738.2575043
11 n1:10 n1:11 48360.5304242
12 n1:11 load1:A 34364.654952
*END
