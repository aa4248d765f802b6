// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tree4x3_mux2i_1"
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

*D_NET n1 9.89751500398
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*I load3:A I
*I load4:A I
*CAP
1 driver:Y 1.11053034841
2 n1:2 1.8322047965
3 n1:1 1.78550918943
4 n1:3 0.420440043828
5 n1:4 0.377405499847
6 load1:A 0.201116209734
7 n1:5 0.637726499546
8 n1:6 0.617470966474
9 load2:A 0.306670780841
10 n1:7 0.417443493413
11 n1:8 0.475016403034
12 load3:A 0.264033527196
13 n1:9 0.549432729354
14 n1:10 0.582825094797
15 load4:A 0.319689421575
*RES
1 driver:Y n1:2 13797.9580675
2 n1:2 n1:1 8966.55709355
3 n1:1 n1:3 3033.48923938
4 n1:3 n1:4 2190.33386724
5 n1:4 load1:A 2498.79981449
6 n1:1 n1:5 4061.94713812
7 n1:5 n1:6 3861.58553421
8 n1:6 load2:A 3810.27909829
9 n1:1 n1:7 2565.20224589
10 n1:7 n1:8 2621.38975125
11 n1:8 load3:A 3280.52586935
12 n1:1 n1:9 3557.14256798
13 n1:9 n1:10 3269.37034216
14 n1:10 load4:A 3972.03123699
*END
