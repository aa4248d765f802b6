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

*D_NET n1 51.3914242263
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 1.68219420279
2 n1:1 2.75550035366
3 n1:2 2.83574680918
4 n1:3 2.83831537615
5 n1:4 2.71425819039
6 n1:5 2.70092808778
7 n1:6 2.30052215464
8 n1:7 2.37889959428
9 n1:8 2.18415944626
10 n1:9 2.16638896772
11 n1:10 2.12290353724
12 n1:11 1.96892452523
13 n1:12 2.06473017346
14 n1:13 2.78359137197
15 n1:14 2.78602561388
16 n1:15 2.58453006432
17 n1:16 3.24475291439
18 n1:17 2.98152128683
19 n1:18 2.48477439808
20 n1:19 2.53711248522
21 load1:A 1.27564467285
*RES
1 driver:X n1:1 1951.60884066
2 n1:1 n1:2 1245.20330013
3 n1:2 n1:3 2044.70730204
4 n1:3 n1:4 1248.18324025
5 n1:4 n1:5 1900.78152934
6 n1:5 n1:6 1232.71823267
7 n1:6 n1:7 1436.24791147
8 n1:7 n1:8 1323.6483428
9 n1:8 n1:9 1210.31882797
10 n1:9 n1:10 1303.03180342
11 n1:10 n1:11 1159.86891534
12 n1:11 n1:12 1124.39202413
13 n1:12 n1:13 1271.01847807
14 n1:13 n1:14 1958.38364525
15 n1:14 n1:15 1273.84258008
16 n1:15 n1:16 1724.61723753
17 n1:16 n1:17 2039.80452957
18 n1:17 n1:18 1419.22730655
19 n1:18 n1:19 1463.50030855
20 n1:19 load1:A 1479.94768793
*END
