// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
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

*D_NET n1 11.311765807
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 1.69059610408
2 n1:1 3.7350387097
3 n1:2 3.9652867994
4 load1:A 1.92084419378
*RES
1 driver:Y n1:1 11649.6382035
2 n1:1 n1:2 14087.9401211
3 n1:2 load1:A 13236.2424407
*END
