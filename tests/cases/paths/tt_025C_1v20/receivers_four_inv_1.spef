// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// inv_1 stages on nets of 10 aF of wire, each driving four inv_1 inputs that drive 0.1 fF each, the path ending on those inputs
*SPEF "IEEE 1481-1998"
*DESIGN "receivers_four_inv_1"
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
*CAP
1 stage1:Y 0.002
2 stage2:A 0.002
3 fanout1_1:A 0.002
4 fanout1_2:A 0.002
5 fanout1_3:A 0.002
*RES
1 stage1:Y stage2:A 5
2 stage1:Y fanout1_1:A 5
3 stage1:Y fanout1_2:A 5
4 stage1:Y fanout1_3:A 5
*END

*D_NET n2 0.01
*CONN
*I stage2:Y O
*I stage3:A I
*I fanout2_1:A I
*I fanout2_2:A I
*I fanout2_3:A I
*CAP
1 stage2:Y 0.002
2 stage3:A 0.002
3 fanout2_1:A 0.002
4 fanout2_2:A 0.002
5 fanout2_3:A 0.002
*RES
1 stage2:Y stage3:A 5
2 stage2:Y fanout2_1:A 5
3 stage2:Y fanout2_2:A 5
4 stage2:Y fanout2_3:A 5
*END

*D_NET out 0.01
*CONN
*I stage3:Y O
*P out O
*I fanout3_1:A I
*I fanout3_2:A I
*I fanout3_3:A I
*I fanout3_4:A I
*CAP
1 stage3:Y 0.00166666666667
2 out 0.00166666666667
3 fanout3_1:A 0.00166666666667
4 fanout3_2:A 0.00166666666667
5 fanout3_3:A 0.00166666666667
6 fanout3_4:A 0.00166666666667
*RES
1 stage3:Y out 5
2 stage3:Y fanout3_1:A 5
3 stage3:Y fanout3_2:A 5
4 stage3:Y fanout3_3:A 5
5 stage3:Y fanout3_4:A 5
*END

*D_NET fanout1_1_Y 0.1
*CONN
*I fanout1_1:Y O
*CAP
1 fanout1_1:Y 0.1
*END

*D_NET fanout1_2_Y 0.1
*CONN
*I fanout1_2:Y O
*CAP
1 fanout1_2:Y 0.1
*END

*D_NET fanout1_3_Y 0.1
*CONN
*I fanout1_3:Y O
*CAP
1 fanout1_3:Y 0.1
*END

*D_NET fanout2_1_Y 0.1
*CONN
*I fanout2_1:Y O
*CAP
1 fanout2_1:Y 0.1
*END

*D_NET fanout2_2_Y 0.1
*CONN
*I fanout2_2:Y O
*CAP
1 fanout2_2:Y 0.1
*END

*D_NET fanout2_3_Y 0.1
*CONN
*I fanout2_3:Y O
*CAP
1 fanout2_3:Y 0.1
*END

*D_NET fanout3_1_Y 0.1
*CONN
*I fanout3_1:Y O
*CAP
1 fanout3_1:Y 0.1
*END

*D_NET fanout3_2_Y 0.1
*CONN
*I fanout3_2:Y O
*CAP
1 fanout3_2:Y 0.1
*END

*D_NET fanout3_3_Y 0.1
*CONN
*I fanout3_3:Y O
*CAP
1 fanout3_3:Y 0.1
*END

*D_NET fanout3_4_Y 0.1
*CONN
*I fanout3_4:Y O
*CAP
1 fanout3_4:Y 0.1
*END
