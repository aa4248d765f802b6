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

*D_NET n1 8.74817063302
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*I load4:A I
*CAP
1 driver:Y 0.98157052322
2 n1:2 1.61944085844
3 n1:1 1.57816775723
4 n1:3 0.371616637397
5 n1:4 0.333579460013
6 load1:A 0.177761682514
7 n1:5 0.563670803528
8 n1:6 0.545767434904
9 load2:A 0.271058777671
10 n1:7 0.368968060018
11 n1:8 0.419855342029
12 load3:A 0.233372755466
13 n1:9 0.485630106731
14 n1:10 0.515144799117
15 load4:A 0.282565634746
*RES
1 driver:Y n1:2 50366.803373
2 n1:2 n1:1 32730.6994162
3 n1:1 n1:3 11073.1715017
4 n1:3 n1:4 7995.39429481
5 n1:4 load1:A 9121.39015856
6 n1:1 n1:5 14827.3600932
7 n1:5 n1:6 14095.9784309
8 n1:6 load2:A 13908.6941127
9 n1:1 n1:7 9363.77951715
10 n1:7 n1:8 9568.88124456
11 n1:8 load3:A 11974.9314075
12 n1:1 n1:9 12984.6676889
13 n1:9 n1:10 11934.210292
14 n1:10 load4:A 14499.1393166
*END
