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

*D_NET n1 7.91216345738
*CONN
*I driver:Z O
*I load1:A I
*I load2:A I
*CAP
1 driver:Z 0.459241860726
2 n1:1 0.817483245405
3 n1:2 0.742368058796
4 n1:3 0.802352164959
5 n1:4 0.835828905306
6 load1:A 0.912220493669
7 n1:5 0.82779521899
8 n1:6 0.776072851571
9 n1:7 0.765663949618
10 n1:8 0.647952973086
11 load2:A 0.325183735255
*RES
1 driver:Z n1:1 23832.6078274
2 n1:1 n1:2 18591.1328185
3 n1:2 n1:3 19934.4640879
4 n1:3 n1:4 21704.0408531
5 n1:4 load1:A 21671.7578589
6 load1:A n1:5 25668.4241606
7 n1:5 n1:6 17290.462001
8 n1:6 n1:7 22984.2635821
9 n1:7 n1:8 16750.2863346
10 n1:8 load2:A 16875.5880005
*END
