// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line12_mux2i_1"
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

*D_NET n1 3.29296124907
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.163966230906
2 n1:1 0.289940061848
3 n1:2 0.228652033184
4 n1:3 0.25302756014
5 n1:4 0.308879190803
6 n1:5 0.295838309304
7 n1:6 0.30751923999
8 n1:7 0.2797167102
9 n1:8 0.248118643468
10 n1:9 0.298655181444
11 n1:10 0.294091203398
12 n1:11 0.229302801602
13 load1:A 0.095254082789
*RES
1 driver:Y n1:1 60412.4267485
2 n1:1 n1:2 46414.3427095
3 n1:2 n1:3 37831.2005911
4 n1:3 n1:4 55395.367208
5 n1:4 n1:5 58409.4167738
6 n1:5 n1:6 50590.5284678
7 n1:6 n1:7 62713.1893588
8 n1:7 n1:8 40346.8442341
9 n1:8 n1:9 51071.0610907
10 n1:9 n1:10 58966.7446962
11 n1:10 n1:11 49389.4892946
12 n1:11 load1:A 35095.8259344
*END
