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

*D_NET n1 11.3358270393
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 1.69419216736
2 n1:1 3.74298350237
3 n1:2 3.97372135228
4 load1:A 1.92493001726
*RES
1 driver:Y n1:1 11734.6532364
2 n1:1 n1:2 14190.7490386
3 n1:2 load1:A 13332.8359628
*END
