// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// fa_1 carry into the sum input of a second fa_1, whose sum has both senses
*SPEF "IEEE 1481-1998"
*DESIGN "adder"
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

*D_NET n1 8
*CONN
*I stage1:COUT O
*I stage2:CIN I
*CAP
1 stage1:COUT 1.33333333333
2 n1:1 2.66666666667
3 n1:2 2.66666666667
4 stage2:CIN 1.33333333333
*RES
1 stage1:COUT n1:1 100
2 n1:1 n1:2 100
3 n1:2 stage2:CIN 100
*END

*D_NET n2 1
*CONN
*I stage2:SUM O
*I stage3:A I
*I fanout2_1:A I
*CAP
1 stage2:SUM 0.333333333333
2 stage3:A 0.333333333333
3 fanout2_1:A 0.333333333333
*RES
1 stage2:SUM stage3:A 5
2 stage2:SUM fanout2_1:A 5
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

*D_NET stage1_SUM 1
*CONN
*I stage1:SUM O
*CAP
1 stage1:SUM 1
*END

*D_NET stage2_COUT 1
*CONN
*I stage2:COUT O
*CAP
1 stage2:COUT 1
*END

*D_NET fanout2_1_Y 1
*CONN
*I fanout2_1:Y O
*CAP
1 fanout2_1:Y 1
*END
