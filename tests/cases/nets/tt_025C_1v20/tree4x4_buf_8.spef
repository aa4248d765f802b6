// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tree4x4_buf_8"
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

*D_NET n1 51.0097034075
*CONN
*I driver:X O
*I load1:A I
*I load2:A I
*I load3:A I
*I load4:A I
*CAP
1 driver:X 4.17640748458
2 n1:2 8.09699745079
3 n1:1 8.31267938399
4 n1:3 2.06990612121
5 n1:4 2.24872800418
6 n1:5 1.78184208261
7 load1:A 0.752455394456
8 n1:6 1.98577867087
9 n1:7 2.25525867563
10 n1:8 2.59190370654
11 load2:A 1.37062973191
12 n1:9 2.51276617469
13 n1:10 2.48741944323
14 n1:11 2.23421214296
15 load3:A 0.852050895393
16 n1:12 2.03355314425
17 n1:13 1.93898257614
18 n1:14 2.19789220983
19 load4:A 1.11024011425
*RES
1 driver:X n1:2 6060.62735812
2 n1:2 n1:1 5689.39570598
3 n1:1 n1:3 1234.30396751
4 n1:3 n1:4 1769.45697135
5 n1:4 n1:5 1493.80278321
6 n1:5 load1:A 1091.93170596
7 n1:1 n1:6 1381.20348515
8 n1:6 n1:7 1500.4752266
9 n1:7 n1:8 1772.26156445
10 n1:8 load2:A 1989.00037454
11 n1:1 n1:9 2042.51653987
12 n1:9 n1:10 1603.90433241
13 n1:10 n1:11 2005.73442636
14 n1:11 load3:A 1236.46051928
15 n1:1 n1:12 1715.59194007
16 n1:12 n1:13 1235.41508348
17 n1:13 n1:14 1578.35509848
18 n1:14 load4:A 1611.13388369
*END
