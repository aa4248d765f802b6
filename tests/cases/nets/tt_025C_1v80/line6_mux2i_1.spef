// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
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

*D_NET n1 16.5100804833
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 1.36626793194
2 n1:1 2.71498195775
3 n1:2 2.95577022001
4 n1:3 2.81956353641
5 n1:4 2.4931184919
6 n1:5 2.72049474748
7 load1:A 1.43988359778
*RES
1 driver:Y n1:1 3822.49047968
2 n1:1 n1:2 3773.37885411
3 n1:2 n1:3 4496.15837352
4 n1:3 n1:4 3392.30517217
5 n1:4 n1:5 3582.84331606
6 n1:5 load1:A 4028.4494832
*END
