// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line12_mux2i_1"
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

*D_NET n1 3.76767136401
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.187603444475
2 n1:1 0.331737541282
3 n1:2 0.261614289567
4 n1:3 0.289503768959
5 n1:4 0.353406916785
6 n1:5 0.338486074397
7 n1:6 0.351850916776
8 n1:7 0.320040401129
9 n1:8 0.283887187598
10 n1:9 0.341709024106
11 n1:10 0.33648710739
12 n1:11 0.262358872132
13 load1:A 0.108985819414
*RES
1 driver:Y n1:1 16342.2648199
2 n1:1 n1:2 12555.6201071
3 n1:2 n1:3 10233.7802301
4 n1:3 n1:4 14985.0918003
5 n1:4 n1:5 15800.4273006
6 n1:5 n1:6 13685.3269782
7 n1:6 n1:7 16964.6478939
8 n1:7 n1:8 10914.2911253
9 n1:8 n1:9 13815.3166475
10 n1:9 n1:10 15951.1909926
11 n1:10 n1:11 13360.4318981
12 n1:11 load1:A 9493.82953743
*END
