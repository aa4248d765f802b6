// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line3_o311ai_1"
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

*D_NET n1 14.9422517818
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 2.23318914832
2 n1:1 4.93379104265
3 n1:2 5.23793674256
4 load1:A 2.53733484823
*RES
1 driver:Y n1:1 3050.24253001
2 n1:1 n1:2 3688.66683815
3 n1:2 load1:A 3465.66553611
*END
