// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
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

*D_NET n1 53.0886197929
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 1.73774846278
2 n1:1 2.84650041942
3 n1:2 2.92939700443
4 n1:3 2.932050398
5 n1:4 2.80389623869
6 n1:5 2.79012591106
7 n1:6 2.37649662043
8 n1:7 2.45746246553
9 n1:8 2.25629104769
10 n1:9 2.23793370124
11 n1:10 2.19301216968
12 n1:11 2.03394801943
13 n1:12 2.1329176376
14 n1:13 2.87551914021
15 n1:14 2.87803377266
16 n1:15 2.66988385696
17 n1:16 3.35191048676
18 n1:17 3.07998566655
19 n1:18 2.56683377192
20 n1:19 2.62090031804
21 load1:A 1.31777268381
*RES
1 driver:X n1:1 639.395948242
2 n1:1 n1:2 407.959796172
3 n1:2 n1:3 669.897336512
4 n1:3 n1:4 408.936099209
5 n1:4 n1:5 622.74364772
6 n1:5 n1:6 403.869375295
7 n1:6 n1:7 470.550796931
8 n1:7 n1:8 433.66035737
9 n1:8 n1:9 396.530769161
10 n1:9 n1:10 426.90586258
11 n1:10 n1:11 380.002113902
12 n1:11 n1:12 368.378995568
13 n1:12 n1:13 416.41749519
14 n1:13 n1:14 641.61554395
15 n1:14 n1:15 417.342741758
16 n1:15 n1:16 565.027812425
17 n1:16 n1:17 668.291065424
18 n1:17 n1:18 464.974420355
19 n1:18 n1:19 479.479364944
20 n1:19 load1:A 484.867938473
*END
