// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "mesh_buf_8"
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

*D_NET n1 49.4092658426
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 3.22804348529
2 n1:3 5.71937387167
3 n1:1 5.76107641892
4 n1:4 3.50754176313
5 n1:5 2.95961706764
6 n1:2 6.6904672232
7 n1:6 3.30193182979
8 n1:7 3.82590877393
9 n1:8 3.62024059324
10 n1:9 7.22016002569
11 load1:A 3.57490479007
*RES
1 driver:X n1:3 1909.26340495
2 n1:3 n1:1 1473.52597883
3 n1:1 n1:4 1670.85758994
4 n1:4 n1:5 1441.00621868
5 n1:5 n1:2 1184.74305592
6 n1:1 n1:6 1366.7063261
7 n1:6 n1:7 1888.23619918
8 n1:7 n1:8 1883.2266317
9 n1:8 n1:2 1685.49485201
10 n1:2 n1:9 1437.35205857
11 n1:9 load1:A 1409.61233906
*END
