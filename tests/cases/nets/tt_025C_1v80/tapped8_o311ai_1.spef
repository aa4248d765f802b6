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

*D_NET n1 8.21219408291
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.938826071224
2 n1:1 1.5384518722
3 load1:A 1.29103179941
4 n1:2 1.38648919672
5 load2:A 1.36095329183
6 n1:3 1.18115597253
7 load3:A 0.515285878991
*RES
1 driver:Y n1:1 7490.00329647
2 n1:1 load1:A 4783.84587264
3 load1:A n1:2 5516.0730685
4 n1:2 load2:A 5545.40996043
5 load2:A n1:3 5312.34628917
6 n1:3 load3:A 4110.97758208
*END
