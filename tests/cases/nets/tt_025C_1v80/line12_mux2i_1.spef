// Written by uptic nets generate --seed 1 at tt_025C_1v80; regenerate with that command, do not edit.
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

*D_NET n1 3.69701843398
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.184085427176
2 n1:1 0.325516661851
3 n1:2 0.256708390324
4 n1:3 0.284074874676
5 n1:4 0.346779684272
6 n1:5 0.332138643685
7 n1:6 0.345252863017
8 n1:7 0.314038871302
9 n1:8 0.278563617769
10 n1:9 0.335301155309
11 n1:10 0.330177162133
12 n1:11 0.257439010169
13 load1:A 0.106942072301
*RES
1 driver:Y n1:1 16462.0861126
2 n1:1 n1:2 12647.6777654
3 n1:2 n1:3 10308.8141859
4 n1:3 n1:4 15094.9623164
5 n1:4 n1:5 15916.275847
6 n1:5 n1:6 13785.667634
7 n1:6 n1:7 17089.0324919
8 n1:7 n1:8 10994.314579
9 n1:8 n1:9 13916.610386
10 n1:9 n1:10 16068.1449366
11 n1:10 n1:11 13458.390427
12 n1:11 load1:A 9563.43818347
*END
