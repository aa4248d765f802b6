// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// o311ai_1 into a line whose off-path inv_1 drives 0.75 of its max_capacitance, and buf_8 into 0.75 of its own
*SPEF "IEEE 1481-1998"
*DESIGN "heavy_o311ai_1"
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
*I stage1:B I
*CAP
1 in 0.1
2 stage1:B 0.1
*RES
1 in stage1:B 5
*END

*D_NET n1 2
*CONN
*I stage1:Y O
*I stage2:A1 I
*CAP
1 stage1:Y 1
2 stage2:A1 1
*RES
1 stage1:Y stage2:A1 5
*END

*D_NET n2 15
*CONN
*I stage2:Y O
*I stage3:A I
*I fanout2_1:A I
*CAP
1 stage2:Y 1.875
2 n2:1 3.75
3 n2:2 3.75
4 n2:3 3.75
5 stage3:A 1.875
*RES
1 stage2:Y n2:1 250
2 n2:1 n2:2 250
3 n2:2 n2:3 250
4 n2:3 stage3:A 250
5 n2:3 fanout2_1:A 5
*END

*D_NET out 2
*CONN
*I stage3:X O
*P out O
*CAP
1 stage3:X 1
2 out 1
*RES
1 stage3:X out 5
*END

*D_NET fanout2_1_Y 89.374
*CONN
*I fanout2_1:Y O
*CAP
1 fanout2_1:Y 89.374
*END
