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

*D_NET n1 3.29352685203
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.0873198754371
2 n1:1 0.163399040521
3 n1:2 0.158262160709
4 n1:3 0.16854855415
5 n1:4 0.15377004589
6 n1:5 0.155079072586
7 n1:6 0.16390087847
8 n1:7 0.133614041604
9 n1:8 0.154189441348
10 n1:9 0.193598610545
11 n1:10 0.172263180181
12 n1:11 0.157602906194
13 n1:12 0.159435908666
14 n1:13 0.153723766369
15 n1:14 0.165509470708
16 n1:15 0.171554127317
17 n1:16 0.162718929775
18 n1:17 0.170411269096
19 n1:18 0.181572797796
20 n1:19 0.179232037635
21 load1:A 0.0878207370389
*RES
1 driver:Y n1:1 8510.10220983
2 n1:1 n1:2 7414.59453141
3 n1:2 n1:3 8009.46736557
4 n1:3 n1:4 8417.09549836
5 n1:4 n1:5 6569.16966502
6 n1:5 n1:6 8544.67184822
7 n1:6 n1:7 7428.9334859
8 n1:7 n1:8 5592.94893236
9 n1:8 n1:9 9434.19006643
10 n1:9 n1:10 9433.72465717
11 n1:10 n1:11 7354.86170979
12 n1:11 n1:12 8004.94994321
13 n1:12 n1:13 7533.50418161
14 n1:13 n1:14 7448.25062889
15 n1:14 n1:15 8682.12639427
16 n1:15 n1:16 8037.35643452
17 n1:16 n1:17 7821.05743663
18 n1:17 n1:18 8787.04364526
19 n1:18 n1:19 8908.84815523
20 n1:19 load1:A 8558.91564896
*END
