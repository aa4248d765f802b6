// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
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

*D_NET n1 56.2322086134
*CONN
*I driver:X O
*I load1:A I
*I load2:A I
*I load3:A I
*I load4:A I
*CAP
1 driver:X 4.60399887157
2 n1:2 8.9259889664
3 n1:1 9.16375297308
4 n1:3 2.28182845699
5 n1:4 2.47895858628
6 n1:5 1.96427167797
7 load1:A 0.829493721523
8 n1:6 2.18908782097
9 n1:7 2.48615788475
10 n1:8 2.85726950356
11 load2:A 1.51095834454
12 n1:9 2.77002966677
13 n1:10 2.74208787146
14 n1:11 2.46295655369
15 load3:A 0.939286067127
16 n1:12 2.24175356834
17 n1:13 2.13750062116
18 n1:14 2.42291809199
19 load4:A 1.22390936518
*RES
1 driver:X n1:2 1990.62902874
2 n1:2 n1:1 1868.6970142
3 n1:1 n1:3 405.410391174
4 n1:3 n1:4 581.182805697
5 n1:4 n1:5 490.643461107
6 n1:5 load1:A 358.64784664
7 n1:1 n1:6 453.659924899
8 n1:6 n1:7 492.835042723
9 n1:7 n1:8 582.103981692
10 n1:8 load2:A 653.292415087
11 n1:1 n1:9 670.869940634
12 n1:9 n1:10 526.806605117
13 n1:10 n1:11 658.788758512
14 n1:11 load3:A 406.118716288
15 n1:1 n1:12 563.490694209
16 n1:12 n1:13 405.775340144
17 n1:13 n1:14 518.414891898
18 n1:14 load4:A 529.181170288
*END
