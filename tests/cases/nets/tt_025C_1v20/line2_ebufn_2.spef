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

*D_NET n1 37.0906622908
*CONN
*I driver:Z O
*I load1:A I
*CAP
1 driver:Z 9.88502929554
2 n1:1 18.5453311454
3 load1:A 8.66030184986
*RES
1 driver:Z n1:1 6971.56728005
2 n1:1 load1:A 6107.80961864
*END
