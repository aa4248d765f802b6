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

*D_NET n1 2.60860310831
*CONN
*I driver:Y O
*I load1:A I
*CAP
1 driver:Y 0.0691607837785
2 n1:1 0.129418481812
3 n1:2 0.125349870488
4 n1:3 0.133497099617
5 n1:4 0.121791938458
6 n1:5 0.122828739207
7 n1:6 0.129815957251
8 n1:7 0.105827588449
9 n1:8 0.122124116195
10 n1:9 0.153337731836
11 n1:10 0.136439229876
12 n1:11 0.124827714923
13 n1:12 0.126279525143
14 n1:13 0.121755283253
15 n1:14 0.13109002572
16 n1:15 0.135877632054
17 n1:16 0.128879807289
18 n1:17 0.134972443288
19 n1:18 0.143812814042
20 n1:19 0.141958839714
21 load1:A 0.0695574859127
*RES
1 driver:Y n1:1 32412.1334843
2 n1:1 n1:2 28239.711082
3 n1:2 n1:3 30505.3827781
4 n1:3 n1:4 32057.9020224
5 n1:4 n1:5 25019.7704815
6 n1:5 n1:6 32543.7976767
7 n1:6 n1:7 28294.3233647
8 n1:7 n1:8 21301.6721653
9 n1:8 n1:9 35931.6751092
10 n1:9 n1:10 35929.902521
11 n1:10 n1:11 28012.2087395
12 n1:11 n1:12 30488.1774269
13 n1:12 n1:13 28692.5981755
14 n1:13 n1:14 28367.8959025
15 n1:14 n1:15 33067.3160769
16 n1:15 n1:16 30611.6029154
17 n1:16 n1:17 29787.7923642
18 n1:17 n1:18 33466.9108009
19 n1:18 n1:19 33930.8234472
20 n1:19 load1:A 32598.0475504
*END
