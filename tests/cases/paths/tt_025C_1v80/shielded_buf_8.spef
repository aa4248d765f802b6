// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// buf_8 into a line of 5 kohm and 40 fF with two more buf_8 inputs tapped along it
*SPEF "IEEE 1481-1998"
*DESIGN "shielded_buf_8"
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
*I stage1:A I
*CAP
1 in 0.1
2 stage1:A 0.1
*RES
1 in stage1:A 5
*END

*D_NET n1 40
*CONN
*I stage1:X O
*I stage2:A I
*I fanout1_1:A I
*I fanout1_2:A I
*CAP
1 stage1:X 2
2 n1:1 4
3 n1:2 4
4 n1:3 4
5 n1:4 4
6 n1:5 4
7 n1:6 4
8 n1:7 4
9 n1:8 4
10 n1:9 4
11 stage2:A 2
*RES
1 stage1:X n1:1 500
2 n1:1 n1:2 500
3 n1:2 n1:3 500
4 n1:3 n1:4 500
5 n1:4 n1:5 500
6 n1:5 n1:6 500
7 n1:6 n1:7 500
8 n1:7 n1:8 500
9 n1:8 n1:9 500
10 n1:9 stage2:A 500
11 n1:4 fanout1_1:A 5
12 n1:7 fanout1_2:A 5
*END

*D_NET n2 1
*CONN
*I stage2:Y O
*I stage3:A I
*CAP
1 stage2:Y 0.5
2 stage3:A 0.5
*RES
1 stage2:Y stage3:A 5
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

*D_NET fanout1_1_X 1
*CONN
*I fanout1_1:X O
*CAP
1 fanout1_1:X 1
*END

*D_NET fanout1_2_X 1
*CONN
*I fanout1_2:X O
*CAP
1 fanout1_2:X 1
*END
