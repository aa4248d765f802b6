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

*D_NET n1 9.47823175348
*CONN
*I driver:Z O
*I load1:A I
*I load2:A I
*CAP
1 driver:Z 0.550140402219
2 n1:1 0.979289128222
3 n1:2 0.889306261877
4 n1:3 0.961163126666
5 n1:4 1.00126597655
6 load1:A 1.09277788507
7 n1:5 0.991642168703
8 n1:6 0.929682303001
9 n1:7 0.917213148951
10 n1:8 0.776203433782
11 load2:A 0.389547918443
*RES
1 driver:Z n1:1 6615.72221771
2 n1:1 n1:2 5160.73487764
3 n1:2 n1:3 5533.63181735
4 n1:3 n1:4 6024.85075599
5 n1:4 load1:A 6015.88928085
6 load1:A n1:5 7125.32867753
7 n1:5 n1:6 4799.68010396
8 n1:6 n1:7 6380.22932021
9 n1:7 n1:8 4649.73209223
10 n1:8 load2:A 4684.51473209
*END
