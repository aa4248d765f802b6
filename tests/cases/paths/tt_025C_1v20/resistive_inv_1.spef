// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// 2 fF at each driver pin, then four segments of 1 kohm to 1, 1, 1 and 40 fF, after every stage
*SPEF "IEEE 1481-1998"
*DESIGN "resistive_inv_1"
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

*D_NET n1 45
*CONN
*I stage1:Y O
*I stage2:A I
*CAP
1 stage1:Y 2
2 n1:1 1
3 n1:2 1
4 n1:3 1
5 stage2:A 40
*RES
1 stage1:Y n1:1 1000
2 n1:1 n1:2 1000
3 n1:2 n1:3 1000
4 n1:3 stage2:A 1000
*END

*D_NET n2 45
*CONN
*I stage2:Y O
*I stage3:A I
*CAP
1 stage2:Y 2
2 n2:1 1
3 n2:2 1
4 n2:3 1
5 stage3:A 40
*RES
1 stage2:Y n2:1 1000
2 n2:1 n2:2 1000
3 n2:2 n2:3 1000
4 n2:3 stage3:A 1000
*END

*D_NET out 45
*CONN
*I stage3:Y O
*P out O
*CAP
1 stage3:Y 2
2 out:1 1
3 out:2 1
4 out:3 1
5 out 40
*RES
1 stage3:Y out:1 1000
2 out:1 out:2 1000
3 out:2 out:3 1000
4 out:3 out 1000
*END
