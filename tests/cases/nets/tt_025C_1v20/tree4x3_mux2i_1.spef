// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tree4x3_mux2i_1"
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

*D_NET n1 8.37301892003
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*I load4:A I
*CAP
1 driver:Y 0.939477395565
2 n1:2 1.54999365197
3 n1:1 1.51049048362
4 n1:3 0.355680434968
5 n1:4 0.31927442287
6 load1:A 0.170138648797
7 n1:5 0.539498656416
8 n1:6 0.522363045954
9 load2:A 0.259434842905
10 n1:7 0.353145437717
11 n1:8 0.401850497659
12 load3:A 0.223364927241
13 n1:9 0.464804613716
14 n1:10 0.493053614351
15 load4:A 0.270448246283
*RES
1 driver:Y n1:2 49742.7555329
2 n1:2 n1:1 32325.1640058
3 n1:1 n1:3 10935.974215
4 n1:3 n1:4 7896.33086004
5 n1:4 load1:A 9008.37556471
6 n1:1 n1:5 14643.6481754
7 n1:5 n1:6 13921.3283776
8 n1:6 load2:A 13736.3645238
9 n1:1 n1:7 9247.761704
10 n1:7 n1:8 9450.3222082
11 n1:8 load3:A 11826.5612593
12 n1:1 n1:9 12823.7868451
13 n1:9 n1:10 11786.344681
14 n1:10 load4:A 14319.4940747
*END
