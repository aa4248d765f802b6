// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// ebufn_2 enabled with 0.5 fF of wire and one inv_1 input on Z, the case of design review R1
*SPEF "IEEE 1481-1998"
*DESIGN "ebufn_light"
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

*D_NET n1 0.4
*CONN
*I stage1:Y O
*I stage2:A I
*CAP
1 stage1:Y 0.2
2 stage2:A 0.2
*RES
1 stage1:Y stage2:A 5
*END

*D_NET n2 0.5
*CONN
*I stage2:Z O
*I stage3:A I
*CAP
1 stage2:Z 0.25
2 stage3:A 0.25
*RES
1 stage2:Z stage3:A 5
*END

*D_NET out 0.2
*CONN
*I stage3:Y O
*P out O
*CAP
1 stage3:Y 0.1
2 out 0.1
*RES
1 stage3:Y out 5
*END
