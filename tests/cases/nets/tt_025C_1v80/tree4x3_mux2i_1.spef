// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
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

*D_NET n1 10.3116924199
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*I load4:A I
*CAP
1 driver:Y 1.15700227493
2 n1:2 1.90887634968
3 n1:1 1.86022668991
4 n1:3 0.438034032907
5 n1:4 0.393198639297
6 load1:A 0.209532240627
7 n1:5 0.664413189438
8 n1:6 0.643310031044
9 load2:A 0.319503912337
10 n1:7 0.434912087025
11 n1:8 0.494894227542
12 load3:A 0.275082434316
13 n1:9 0.572424624588
14 n1:10 0.607214347207
15 load4:A 0.333067339008
*RES
1 driver:Y n1:2 13701.9155436
2 n1:2 n1:1 8904.14417927
3 n1:1 n1:3 3012.37423371
4 n1:3 n1:4 2175.08775678
5 n1:4 load1:A 2481.40658574
6 n1:1 n1:5 4033.67341434
7 n1:5 n1:6 3834.70645404
8 n1:6 load2:A 3783.7571434
9 n1:1 n1:7 2547.34681418
10 n1:7 n1:8 2603.14321892
11 n1:8 load3:A 3257.69133233
12 n1:1 n1:9 3532.38260361
13 n1:9 n1:10 3246.61345468
14 n1:10 load4:A 3944.3833848
*END
