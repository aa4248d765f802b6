// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "mesh_buf_8"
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

*D_NET n1 52.726623747
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 3.4447756182
2 n1:3 6.10337492487
3 n1:1 6.14787739785
4 n1:4 3.7430395224
5 n1:5 3.15832694333
6 n1:2 7.13966787309
7 n1:6 3.52362485575
8 n1:7 4.08278182186
9 n1:8 3.86330499711
10 n1:9 7.70492446256
11 load1:A 3.81492532995
*RES
1 driver:X n1:3 1913.34034775
2 n1:3 n1:1 1476.67247036
3 n1:1 n1:4 1674.42545324
4 n1:4 n1:5 1444.08326919
5 n1:5 n1:2 1187.27289526
6 n1:1 n1:6 1369.62472045
7 n1:6 n1:7 1892.26824157
8 n1:7 n1:8 1887.24797692
9 n1:8 n1:2 1689.09397096
10 n1:2 n1:9 1440.42130617
11 n1:9 load1:A 1412.6223527
*END
