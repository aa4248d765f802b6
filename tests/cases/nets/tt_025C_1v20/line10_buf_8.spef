// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line10_buf_8"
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

*D_NET n1 52.0975786743
*CONN
*I driver:X O
*I load1:A I
*CAP
1 driver:X 2.92021799794
2 n1:1 5.55489905435
3 n1:2 5.17995450653
4 n1:3 5.48594525444
5 n1:4 4.7482599371
6 n1:5 4.4429794912
7 n1:6 4.60687808213
8 n1:7 4.62455393832
9 n1:8 5.41577398958
10 n1:9 5.94041159887
11 load1:A 3.17770482389
*RES
1 driver:X n1:1 1048.64463728
2 n1:1 n1:2 946.108873616
3 n1:2 n1:3 914.00277505
4 n1:3 n1:4 1055.9895596
5 n1:4 n1:5 649.101403795
6 n1:5 n1:6 946.363941691
7 n1:6 n1:7 707.957070928
8 n1:7 n1:8 952.711307473
9 n1:8 n1:9 992.082661636
10 n1:9 load1:A 1141.10765866
*END
