// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// inv_1 stages each driving four inv_1 inputs on a nearly lumped net
*SPEF "IEEE 1481-1998"
*DESIGN "fo4_inv"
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

*D_NET n1 1
*CONN
*I stage1:Y O
*I stage2:A I
*I fanout1_1:A I
*I fanout1_2:A I
*I fanout1_3:A I
*CAP
1 stage1:Y 0.2
2 stage2:A 0.2
3 fanout1_1:A 0.2
4 fanout1_2:A 0.2
5 fanout1_3:A 0.2
*RES
1 stage1:Y stage2:A 5
2 stage1:Y fanout1_1:A 5
3 stage1:Y fanout1_2:A 5
4 stage1:Y fanout1_3:A 5
*END

*D_NET n2 1
*CONN
*I stage2:Y O
*I stage3:A I
*I fanout2_1:A I
*I fanout2_2:A I
*I fanout2_3:A I
*CAP
1 stage2:Y 0.2
2 stage3:A 0.2
3 fanout2_1:A 0.2
4 fanout2_2:A 0.2
5 fanout2_3:A 0.2
*RES
1 stage2:Y stage3:A 5
2 stage2:Y fanout2_1:A 5
3 stage2:Y fanout2_2:A 5
4 stage2:Y fanout2_3:A 5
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
