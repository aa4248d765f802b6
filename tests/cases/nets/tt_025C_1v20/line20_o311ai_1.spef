// Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
*SPEF "IEEE 1481-1998"
*DESIGN "line20_o311ai_1"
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

*D_NET n1 2.7486954108
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.0728749913599
2 n1:1 0.136368766063
3 n1:2 0.132081654223
4 n1:3 0.140666421773
5 n1:4 0.128332647173
6 n1:5 0.129425128222
7 n1:6 0.136787587506
8 n1:7 0.111510948438
9 n1:8 0.128682664168
10 n1:9 0.161572574401
11 n1:10 0.143766556061
12 n1:11 0.131531456838
13 n1:12 0.133061235009
14 n1:13 0.128294023438
15 n1:14 0.138130078489
16 n1:15 0.143174798216
17 n1:16 0.135801162589
18 n1:17 0.142220997234
19 n1:18 0.151536130856
20 n1:19 0.149582590775
21 load1:A 0.0732929979675
*RES
1 driver:Y n1:1 33019.2909517
2 n1:1 n1:2 28768.7090101
3 n1:2 n1:3 31076.8222039
4 n1:3 n1:4 32658.4238797
5 n1:4 n1:5 25488.4511528
6 n1:5 n1:6 33153.421532
7 n1:6 n1:7 28824.3443126
8 n1:7 n1:8 21700.7038837
9 n1:8 n1:9 36604.7620835
10 n1:9 n1:10 36602.9562904
11 n1:10 n1:11 28536.9449998
12 n1:11 n1:12 31059.294555
13 n1:12 n1:13 29230.0797717
14 n1:13 n1:14 28899.2950416
15 n1:14 n1:15 33686.7466951
16 n1:15 n1:16 31185.0321007
17 n1:16 n1:17 30345.7895901
18 n1:17 n1:18 34093.8267924
19 n1:18 n1:19 34566.429642
20 n1:19 load1:A 33208.6876368
*END
