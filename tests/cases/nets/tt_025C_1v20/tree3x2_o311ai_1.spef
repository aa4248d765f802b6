// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tree3x2_o311ai_1"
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

*D_NET n1 6.51547859665
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.731668298744
2 n1:2 1.53856263797
3 n1:1 1.60256579183
4 n1:3 0.549504380579
5 load1:A 0.303825312285
6 n1:4 0.527134792875
7 load2:A 0.258539281654
8 n1:5 0.642537486904
9 load3:A 0.361140613807
*RES
1 driver:Y n1:2 14981.4757966
2 n1:2 n1:1 16521.7873102
3 n1:1 n1:3 5030.46943772
4 n1:3 load1:A 6221.05887356
5 n1:1 n1:4 5499.70137745
6 n1:4 load2:A 5293.79227886
7 n1:1 n1:5 5761.81918881
8 n1:5 load3:A 7394.63411797
*END
