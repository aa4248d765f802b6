// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tapped8_o311ai_1"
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

*D_NET n1 7.88124556798
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.90099171284
2 n1:1 1.47645280627
3 load1:A 1.23900367484
4 n1:2 1.33061417283
5 load2:A 1.30610735586
6 n1:3 1.1335558049
7 load3:A 0.494520040448
*RES
1 driver:Y n1:1 7503.37451378
2 n1:1 load1:A 4792.38603481
3 load1:A n1:2 5525.92040886
4 n1:2 load2:A 5555.30967326
5 load2:A n1:3 5321.82993476
6 n1:3 load3:A 4118.31653407
*END
