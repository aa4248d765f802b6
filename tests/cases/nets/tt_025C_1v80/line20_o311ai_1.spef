// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line20_o311ai_1"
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

*D_NET n1 3.35221497082
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.0888758485481
2 n1:1 0.166310685918
3 n1:2 0.161082270853
4 n1:3 0.171551959925
5 n1:4 0.156510109999
6 n1:5 0.157842462545
7 n1:6 0.166821466234
8 n1:7 0.135994941198
9 n1:8 0.156936978762
10 n1:9 0.197048389085
11 n1:10 0.175332777738
12 n1:11 0.16041126893
13 n1:12 0.162276934098
14 n1:13 0.156463005813
15 n1:14 0.16845872235
16 n1:15 0.174611090097
17 n1:16 0.165618456121
18 n1:17 0.173447867021
19 n1:18 0.184808285589
20 n1:19 0.182425814879
21 load1:A 0.0893856351189
*RES
1 driver:Y n1:1 8480.60051534
2 n1:1 n1:2 7388.89059775
3 n1:2 n1:3 7981.70120561
4 n1:3 n1:4 8387.91622722
5 n1:4 n1:5 6546.39653824
6 n1:5 n1:6 8515.05031229
7 n1:6 n1:7 7403.17984386
8 n1:7 n1:8 5573.56003824
9 n1:8 n1:9 9401.48486663
10 n1:9 n1:10 9401.02107079
11 n1:10 n1:11 7329.36484996
12 n1:11 n1:12 7977.19944365
13 n1:12 n1:13 7507.38802774
14 n1:13 n1:14 7422.43002073
15 n1:14 n1:15 8652.02834914
16 n1:15 n1:16 8009.49359243
17 n1:16 n1:17 7793.94443125
18 n1:17 n1:18 8756.5818869
19 n1:18 n1:19 8877.96414115
20 n1:19 load1:A 8529.24473451
*END
