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

*D_NET n1 44.4364985627
*CONN
*I driver:Z O
*I load1:A I
*CAP
1 driver:Z 11.8427675041
2 n1:1 22.2182492814
3 load1:A 10.3754817772
*RES
1 driver:Z n1:1 1919.86045691
2 n1:1 load1:A 1681.99512306
*END
