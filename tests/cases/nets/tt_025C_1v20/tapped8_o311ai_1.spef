// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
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

*D_NET n1 6.18512937588
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.707090048451
2 n1:1 1.15870664673
3 load1:A 0.972358742027
4 n1:2 1.04425382223
5 load2:A 1.02502109662
6 n1:3 0.889604218977
7 load3:A 0.388094800847
*RES
1 driver:Y n1:1 28685.460252
2 n1:1 load1:A 18321.3298045
3 load1:A n1:2 21125.6375319
4 n1:2 load2:A 21237.9929227
5 load2:A n1:3 20345.3980314
6 n1:3 load3:A 15744.3567592
*END
