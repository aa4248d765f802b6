// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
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

*D_NET n1 8.38223698189
*CONN
*I driver:Z O
*I load1:A I
*I load2:A I
*CAP
1 driver:Z 0.486526110001
2 n1:1 0.866051153849
3 n1:2 0.786473261091
4 n1:3 0.85002111317
5 n1:4 0.885486756983
6 load1:A 0.966416884441
7 n1:5 0.876975777286
8 n1:6 0.822180506271
9 n1:7 0.811153195805
10 n1:8 0.686448833215
11 load2:A 0.34450338978
*RES
1 driver:Z n1:1 24142.2598234
2 n1:1 n1:2 18832.6834464
3 n1:2 n1:3 20193.4683327
4 n1:3 n1:4 21986.0368319
5 n1:4 load1:A 21953.3343915
6 load1:A n1:5 26001.9285271
7 n1:5 n1:6 17515.1132901
8 n1:6 n1:7 23282.893222
9 n1:7 n1:8 16967.9192363
10 n1:8 load2:A 17094.84892
*END
