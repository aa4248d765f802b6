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

*D_NET n1 6.80897041864
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*CAP
1 driver:Y 0.764626531805
2 n1:2 1.6078676852
3 n1:1 1.67475388165
4 n1:3 0.574256981552
5 load1:A 0.317511220872
6 n1:4 0.550879748599
7 load2:A 0.270185266474
8 n1:5 0.671480793974
9 load3:A 0.377408308523
*RES
1 driver:Y n1:2 15164.4435673
2 n1:2 n1:1 16723.5668033
3 n1:1 n1:3 5091.90622745
4 n1:3 load1:A 6297.03625314
5 n1:1 n1:4 5566.86886575
6 n1:4 load2:A 5358.44501299
7 n1:1 n1:5 5832.18790456
8 n1:5 load3:A 7484.94429419
*END
