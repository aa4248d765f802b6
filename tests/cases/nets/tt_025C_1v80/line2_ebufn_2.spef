// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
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

*D_NET n1 46.6561513804
*CONN
*I driver:Z O
*I load1:A I
*CAP
1 driver:Z 12.4343269903
2 n1:1 23.3280756902
3 load1:A 10.8937486998
*RES
1 driver:Z n1:1 1917.12863144
2 n1:1 load1:A 1679.60176312
*END
