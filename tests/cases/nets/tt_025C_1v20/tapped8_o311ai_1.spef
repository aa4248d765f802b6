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

*D_NET n1 6.48338363323
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.741186767285
2 n1:1 1.21458085233
3 load1:A 1.01924703116
4 n1:2 1.0946089772
5 load2:A 1.0744488268
6 n1:3 0.932501987082
7 load3:A 0.406809191376
*RES
1 driver:Y n1:1 29007.9400022
2 n1:1 load1:A 18527.2967929
3 load1:A n1:2 21363.1303332
4 n1:2 load2:A 21476.7488147
5 load2:A n1:3 20574.1194399
6 n1:3 load3:A 15921.3536137
*END
