// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "tapped10_ebufn_2"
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

*D_NET n1 9.56144610385
*CONN
*I driver:Z O
*I load1:A I
*I load2:A I
*CAP
1 driver:Z 0.554970372341
2 n1:1 0.987886819306
3 n1:2 0.897113946348
4 n1:3 0.969601680108
5 n1:4 1.01005661387
6 load1:A 1.10237195326
7 n1:5 1.00034831358
8 n1:6 0.937844469839
9 n1:7 0.925265842568
10 n1:8 0.783018129411
11 load2:A 0.392967963217
*RES
1 driver:Z n1:1 6606.46300012
2 n1:1 n1:2 5153.51202795
3 n1:2 n1:3 5525.8870694
4 n1:3 n1:4 6016.41850894
5 n1:4 load1:A 6007.46957609
6 load1:A n1:5 7115.35622608
7 n1:5 n1:6 4792.96257849
8 n1:6 n1:7 6371.29969324
9 n1:7 n1:8 4643.22443067
10 n1:8 load2:A 4677.95838952
*END
