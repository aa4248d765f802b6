// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line20_buf_8"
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

*D_NET n1 48.1580719792
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 1.57635696462
2 n1:1 2.58213478937
3 n1:2 2.65733244422
4 n1:3 2.65973940676
5 n1:4 2.54348742559
6 n1:5 2.53099600216
7 n1:6 2.15578208195
8 n1:7 2.22922831226
9 n1:8 2.04674047102
10 n1:9 2.03008804315
11 n1:10 1.98933854997
12 n1:11 1.84504730964
13 n1:12 1.93482523218
14 n1:13 2.60845842804
15 n1:14 2.61073951673
16 n1:15 2.42192129803
17 n1:16 3.0406054465
18 n1:17 2.79393534817
19 n1:18 2.32844187754
20 n1:19 2.37748705201
21 load1:A 1.19538597927
*RES
1 driver:X n1:1 1946.37146489
2 n1:1 n1:2 1241.86164813
3 n1:2 n1:3 2039.22008542
4 n1:3 n1:4 1244.83359122
5 n1:4 n1:5 1895.68055474
6 n1:5 n1:6 1229.41008585
7 n1:6 n1:7 1432.39356841
8 n1:7 n1:8 1320.09617415
9 n1:8 n1:9 1207.07079263
10 n1:9 n1:10 1299.53496172
11 n1:10 n1:11 1156.75626837
12 n1:11 n1:12 1121.37458364
13 n1:12 n1:13 1267.60754795
14 n1:13 n1:14 1953.12808849
15 n1:14 n1:15 1270.42407114
16 n1:15 n1:16 1719.98902088
17 n1:16 n1:17 2034.33047012
18 n1:17 n1:18 1415.41864031
19 n1:18 n1:19 1459.57283042
20 n1:19 load1:A 1475.97607129
*END
