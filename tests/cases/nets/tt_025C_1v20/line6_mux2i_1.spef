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

*D_NET n1 13.4799133447
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 1.11551081456
2 n1:1 2.21668946799
3 n1:2 2.41328480943
4 n1:3 2.30207673302
5 n1:4 2.03554557248
6 n1:5 2.22119047136
7 load1:A 1.1756154759
*RES
1 driver:Y n1:1 13900.1565067
2 n1:1 n1:2 13721.5663217
3 n1:2 n1:3 16349.8916225
4 n1:3 n1:4 12335.8247881
5 n1:4 n1:5 13028.7002929
6 n1:5 load1:A 14649.1086357
*END
