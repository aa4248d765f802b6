// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// inv_1 stages on nets of 10 aF of wire, each driving six inv_1 inputs whose outputs carry the idle 1 fF, the path ending on those inputs
*SPEF "IEEE 1481-1998"
*DESIGN "receivers_six_inv_1"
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

*D_NET in 0.01
*CONN
*P in I
*I stage1:A I
*CAP
1 in 0.005
2 stage1:A 0.005
*RES
1 in stage1:A 5
*END

*D_NET n1 0.01
*CONN
*I stage1:Y O
*I stage2:A I
*I fanout1_1:A I
*I fanout1_2:A I
*I fanout1_3:A I
*I fanout1_4:A I
*I fanout1_5:A I
*CAP
1 stage1:Y 0.00142857142857
2 stage2:A 0.00142857142857
3 fanout1_1:A 0.00142857142857
4 fanout1_2:A 0.00142857142857
5 fanout1_3:A 0.00142857142857
6 fanout1_4:A 0.00142857142857
7 fanout1_5:A 0.00142857142857
*RES
1 stage1:Y stage2:A 5
2 stage1:Y fanout1_1:A 5
3 stage1:Y fanout1_2:A 5
4 stage1:Y fanout1_3:A 5
5 stage1:Y fanout1_4:A 5
6 stage1:Y fanout1_5:A 5
*END

*D_NET n2 0.01
*CONN
*I stage2:Y O
*I stage3:A I
*I fanout2_1:A I
*I fanout2_2:A I
*I fanout2_3:A I
*I fanout2_4:A I
*I fanout2_5:A I
*CAP
1 stage2:Y 0.00142857142857
2 stage3:A 0.00142857142857
3 fanout2_1:A 0.00142857142857
4 fanout2_2:A 0.00142857142857
5 fanout2_3:A 0.00142857142857
6 fanout2_4:A 0.00142857142857
7 fanout2_5:A 0.00142857142857
*RES
1 stage2:Y stage3:A 5
2 stage2:Y fanout2_1:A 5
3 stage2:Y fanout2_2:A 5
4 stage2:Y fanout2_3:A 5
5 stage2:Y fanout2_4:A 5
6 stage2:Y fanout2_5:A 5
*END

*D_NET out 0.01
*CONN
*I stage3:Y O
*P out O
*I fanout3_1:A I
*I fanout3_2:A I
*I fanout3_3:A I
*I fanout3_4:A I
*I fanout3_5:A I
*I fanout3_6:A I
*CAP
1 stage3:Y 0.00125
2 out 0.00125
3 fanout3_1:A 0.00125
4 fanout3_2:A 0.00125
5 fanout3_3:A 0.00125
6 fanout3_4:A 0.00125
7 fanout3_5:A 0.00125
8 fanout3_6:A 0.00125
*RES
1 stage3:Y out 5
2 stage3:Y fanout3_1:A 5
3 stage3:Y fanout3_2:A 5
4 stage3:Y fanout3_3:A 5
5 stage3:Y fanout3_4:A 5
6 stage3:Y fanout3_5:A 5
7 stage3:Y fanout3_6:A 5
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

*D_NET fanout1_4_Y 1
*CONN
*I fanout1_4:Y O
*CAP
1 fanout1_4:Y 1
*END

*D_NET fanout1_5_Y 1
*CONN
*I fanout1_5:Y O
*CAP
1 fanout1_5:Y 1
*END

*D_NET fanout2_1_Y 1
*CONN
*I fanout2_1:Y O
*CAP
1 fanout2_1:Y 1
*END

*D_NET fanout2_2_Y 1
*CONN
*I fanout2_2:Y O
*CAP
1 fanout2_2:Y 1
*END

*D_NET fanout2_3_Y 1
*CONN
*I fanout2_3:Y O
*CAP
1 fanout2_3:Y 1
*END

*D_NET fanout2_4_Y 1
*CONN
*I fanout2_4:Y O
*CAP
1 fanout2_4:Y 1
*END

*D_NET fanout2_5_Y 1
*CONN
*I fanout2_5:Y O
*CAP
1 fanout2_5:Y 1
*END

*D_NET fanout3_1_Y 1
*CONN
*I fanout3_1:Y O
*CAP
1 fanout3_1:Y 1
*END

*D_NET fanout3_2_Y 1
*CONN
*I fanout3_2:Y O
*CAP
1 fanout3_2:Y 1
*END

*D_NET fanout3_3_Y 1
*CONN
*I fanout3_3:Y O
*CAP
1 fanout3_3:Y 1
*END

*D_NET fanout3_4_Y 1
*CONN
*I fanout3_4:Y O
*CAP
1 fanout3_4:Y 1
*END

*D_NET fanout3_5_Y 1
*CONN
*I fanout3_5:Y O
*CAP
1 fanout3_5:Y 1
*END

*D_NET fanout3_6_Y 1
*CONN
*I fanout3_6:Y O
*CAP
1 fanout3_6:Y 1
*END
