// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "single_mux2i_1"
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

*D_NET n1 18.0694578
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 18.0694578
*RES
1 driver:Y load1:A 0.001
*END
