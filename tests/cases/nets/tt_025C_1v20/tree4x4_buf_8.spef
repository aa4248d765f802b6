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

*D_NET n1 54.4345153312
*CONN
*I driver:X O
*I load1:A I
*I load2:A I
*I load3:A I
*I load4:A I
*CAP
1 driver:X 4.45681315637
2 n1:2 8.64063310368
3 n1:1 8.87079600829
4 n1:3 2.20888044749
5 n1:4 2.39970850333
6 n1:5 1.90147567392
7 load1:A 0.80297555111
8 n1:6 2.11910464644
9 n1:7 2.40667764668
10 n1:8 2.76592515984
11 load2:A 1.46265436125
12 n1:9 2.6814743024
13 n1:10 2.65442578123
14 n1:11 2.38421804137
15 load3:A 0.909257933882
16 n1:12 2.17008671709
17 n1:13 2.06916664315
18 n1:14 2.34545957338
19 load4:A 1.18478208033
*RES
1 driver:X n1:2 6082.26621146
2 n1:2 n1:1 5709.70911447
3 n1:1 n1:3 1238.71092424
4 n1:3 n1:4 1775.77463743
5 n1:4 n1:5 1499.13625406
6 n1:5 load1:A 1095.83033701
7 n1:1 n1:6 1386.13493166
8 n1:6 n1:7 1505.83252073
9 n1:7 n1:8 1778.58924405
10 n1:8 load2:A 1996.101898
11 n1:1 n1:9 2049.80913736
12 n1:9 n1:10 1609.63090963
13 n1:10 n1:11 2012.89569706
14 n1:11 load3:A 1240.87517576
15 n1:1 n1:12 1721.71728654
16 n1:12 n1:13 1239.82600734
17 n1:13 n1:14 1583.99045477
18 n1:14 load4:A 1616.88627329
*END
