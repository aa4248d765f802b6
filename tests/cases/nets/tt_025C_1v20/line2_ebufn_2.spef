// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line2_ebufn_2"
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

*D_NET n1 37.6981512271
*CONN
*I driver:Z O
*I load1:A I
*CAP
1 driver:Z 10.046931121
2 n1:1 18.8490756135
3 load1:A 8.80214449255
*RES
1 driver:Z n1:1 6959.85049488
2 n1:1 load1:A 6097.54451034
*END
