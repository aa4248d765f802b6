// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// nand2_1 stages on nets of 10 aF of wire, each driving one more inv_1 input and the last two, every inv_1 driving 0.1 fF, the path ending on those inputs
*SPEF "IEEE 1481-1998"
*DESIGN "receivers_fanout_nand2_1"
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
*CAP
1 stage1:Y 0.00333333333333
2 stage2:A 0.00333333333333
3 fanout1_1:A 0.00333333333333
*RES
1 stage1:Y stage2:A 5
2 stage1:Y fanout1_1:A 5
*END

*D_NET n2 0.01
*CONN
*I stage2:Y O
*I stage3:A I
*I fanout2_1:A I
*CAP
1 stage2:Y 0.00333333333333
2 stage3:A 0.00333333333333
3 fanout2_1:A 0.00333333333333
*RES
1 stage2:Y stage3:A 5
2 stage2:Y fanout2_1:A 5
*END

*D_NET out 0.01
*CONN
*I stage3:Y O
*P out O
*I fanout3_1:A I
*I fanout3_2:A I
*CAP
1 stage3:Y 0.0025
2 out 0.0025
3 fanout3_1:A 0.0025
4 fanout3_2:A 0.0025
*RES
1 stage3:Y out 5
2 stage3:Y fanout3_1:A 5
3 stage3:Y fanout3_2:A 5
*END

*D_NET fanout1_1_Y 0.1
*CONN
*I fanout1_1:Y O
*CAP
1 fanout1_1:Y 0.1
*END

*D_NET fanout2_1_Y 0.1
*CONN
*I fanout2_1:Y O
*CAP
1 fanout2_1:Y 0.1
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
