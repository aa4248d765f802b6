// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tree2x3_buf_8"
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

*D_NET n1 53.9229469128
*CONN
*I driver:X O
*I load1:A I
*I load2:A I
*CAP
1 driver:X 4.85338228458
2 n1:2 11.3971964281
3 n1:1 11.9349620859
4 n1:3 5.12191201266
5 n1:4 5.61045019291
6 load1:A 3.24925493328
7 n1:5 4.81458696812
8 n1:6 4.56267889304
9 load2:A 2.37852311424
*RES
1 driver:X n1:2 1074.70357977
2 n1:2 n1:1 1449.02257292
3 n1:1 n1:3 611.316398183
4 n1:3 n1:4 522.84877829
5 n1:4 load1:A 719.495334106
6 n1:1 n1:5 582.466752
7 n1:5 n1:6 483.64622785
8 n1:6 load2:A 526.685753472
*END
