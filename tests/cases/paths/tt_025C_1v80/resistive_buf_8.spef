// Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
// 10 fF at each driver pin, then 3 kohm to 0.5 fF and 3 kohm to 40 fF at the receiver, after every stage
*SPEF "IEEE 1481-1998"
*DESIGN "resistive_buf_8"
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

*D_NET n1 50.5
*CONN
*I stage1:X O
*I stage2:A I
*CAP
1 stage1:X 10
2 n1:1 0.5
3 stage2:A 40
*RES
1 stage1:X n1:1 3000
2 n1:1 stage2:A 3000
*END

*D_NET n2 50.5
*CONN
*I stage2:Y O
*I stage3:A I
*CAP
1 stage2:Y 10
2 n2:1 0.5
3 stage3:A 40
*RES
1 stage2:Y n2:1 3000
2 n2:1 stage3:A 3000
*END

*D_NET out 50.5
*CONN
*I stage3:Y O
*P out O
*CAP
1 stage3:Y 10
2 out:1 0.5
3 out 40
*RES
1 stage3:Y out:1 3000
2 out:1 out 3000
*END
