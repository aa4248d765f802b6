// Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
// mux2i_1 into a tree of three loads, then a mux2i_1 select input, which has both senses
*SPEF "IEEE 1481-1998"
*DESIGN "mux_select"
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
*I stage1:A0 I
*CAP
1 in 0.1
2 stage1:A0 0.1
*RES
1 in stage1:A0 5
*END

*D_NET n1 20
*CONN
*I stage1:Y O
*I stage2:S I
*I fanout1_1:A I
*I fanout1_2:A I
*CAP
1 stage1:Y 2
2 n1:2 4
3 n1:1 5
4 n1:3 2
5 stage2:S 1
6 n1:4 2
7 fanout1_1:A 1
8 n1:5 2
9 fanout1_2:A 1
*RES
1 stage1:Y n1:2 400
2 n1:2 n1:1 400
3 n1:1 n1:3 200
4 n1:3 stage2:S 200
5 n1:1 n1:4 200
6 n1:4 fanout1_1:A 200
7 n1:1 n1:5 200
8 n1:5 fanout1_2:A 200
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
