// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// an input near the slow end of the transition axis into a2bb2o_2 and a tree of four loads
*SPEF "IEEE 1481-1998"
*DESIGN "slow_a2bb2o_2"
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

*D_NET in 0.2
*CONN
*P in I
*I stage1:A1_N I
*CAP
1 in 0.1
2 stage1:A1_N 0.1
*RES
1 in stage1:A1_N 5
*END

*D_NET n1 12
*CONN
*I stage1:X O
*I stage2:A I
*I fanout1_1:A I
*I fanout1_2:A I
*I fanout1_3:A I
*CAP
1 stage1:X 1.2
2 n1:2 2.4
3 n1:1 3
4 n1:3 0.9
5 stage2:A 0.45
6 n1:4 0.9
7 fanout1_1:A 0.45
8 n1:5 0.9
9 fanout1_2:A 0.45
10 n1:6 0.9
11 fanout1_3:A 0.45
*RES
1 stage1:X n1:2 200
2 n1:2 n1:1 200
3 n1:1 n1:3 75
4 n1:3 stage2:A 75
5 n1:1 n1:4 75
6 n1:4 fanout1_1:A 75
7 n1:1 n1:5 75
8 n1:5 fanout1_2:A 75
9 n1:1 n1:6 75
10 n1:6 fanout1_3:A 75
*END

*D_NET n2 1
*CONN
*I stage2:Y O
*I stage3:A1 I
*CAP
1 stage2:Y 0.5
2 stage3:A1 0.5
*RES
1 stage2:Y stage3:A1 5
*END

*D_NET out 0.5
*CONN
*I stage3:Y O
*P out O
*CAP
1 stage3:Y 0.25
2 out 0.25
*RES
1 stage3:Y out 5
*END

*D_NET fanout1_1_Y 1
*CONN
*I fanout1_1:Y O
*CAP
1 fanout1_1:Y 1
*END

*D_NET fanout1_2_Y 1
*CONN
*I fanout1_2:Y O
*CAP
1 fanout1_2:Y 1
*END

*D_NET fanout1_3_Y 1
*CONN
*I fanout1_3:Y O
*CAP
1 fanout1_3:Y 1
*END
