// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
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

*D_NET n1 54.4679141162
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 3.55853891617
2 n1:3 6.30493814325
3 n1:1 6.35091030501
4 n1:4 3.86665294971
5 n1:5 3.26263030847
6 n1:2 7.37545454068
7 n1:6 3.63999214025
8 n1:7 4.2176151975
9 n1:8 3.99089017717
10 n1:9 7.95937866063
11 load1:A 3.94091277736
*RES
1 driver:X n1:3 627.745956719
2 n1:3 n1:1 484.480021421
3 n1:1 n1:4 549.360603476
4 n1:4 n1:5 473.787862396
5 n1:5 n1:2 389.531198878
6 n1:1 n1:6 449.358830222
7 n1:6 n1:7 620.832430085
8 n1:7 n1:8 619.185336381
9 n1:8 n1:2 554.17318306
10 n1:2 n1:9 472.586412544
11 n1:9 load1:A 463.465881185
*END
