# Paths

Written by `uptic paths --corner tt_025C_1v80 --corner tt_025C_1v20 --workers 6`. Each path and input edge gives ngspice's total from the input port to the output port, the worst over every combination of the stages' side states, with the states that gave it. OpenSTA times the same netlist, SPEF and SDC from our Liberty with each of its delay calculators, and our engine sums its stage delays (the current-source driver of the nets into each stage's net) in the worst states. The spec row paths gates the default calculator, dmp_ceff_elmore; the other columns gate nothing.

## tt_025C_1v80

| path | input | worst side states | ends | ngspice ps | dmp_ceff_elmore ps | dmp_ceff_elmore % | dmp_ceff_two_pole % | arnoldi % | ours % |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| adder | rise | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | rise rise | 569.3 | 574.9 | +1.0 | +1.0 | +1.1 | -2.6 |
| adder | fall | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | fall fall | 757.2 | 757.0 | -0.0 | -0.0 | +0.2 | -1.6 |
| ebufn_light | rise | stage2 TE_B=0 | rise rise | 168.9 | 171.6 | +1.6 | +1.6 | +53.5 | -3.3 |
| ebufn_light | fall | stage2 TE_B=0 | fall fall | 179.4 | 179.7 | +0.1 | +0.1 | +11.8 | -3.0 |
| fo4_inv | rise | none | fall fall | 233.4 | 228.4 | -2.2 | -2.2 | -2.2 | -5.5 |
| fo4_inv | fall | none | rise rise | 281.3 | 274.7 | -2.3 | -2.3 | -2.3 | -5.3 |
| heavy_o311ai_1 | rise | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | rise rise | 1698.6 | 1694.3 | -0.2 | -0.2 | -0.3 | -0.3 |
| heavy_o311ai_1 | fall | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | fall fall | 875.1 | 874.6 | -0.1 | -0.1 | +0.6 | -2.3 |
| mux_select | rise | stage1 A1=0 S=0, stage2 A0=0 A1=1 | fall rise | 445.3 | 447.5 | +0.5 | +0.4 | +1.3 | -2.4 |
| mux_select | fall | stage1 A1=1 S=0, stage2 A0=1 A1=0 | fall fall | 733.7 | 734.7 | +0.1 | +0.1 | -0.2 | -0.2 |
| shielded_buf_8 | rise | stage2 B=1 | rise rise | 361.7 | 360.0 | -0.5 | -7.4 | +2.8 | -1.9 |
| shielded_buf_8 | fall | stage2 B=1 | fall fall | 388.0 | 391.9 | +1.0 | -4.7 | +1.8 | -4.3 |
| slow_a2bb2o_2 | rise | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | fall fall | 489.4 | 483.2 | -1.3 | -1.4 | -0.4 | -4.1 |
| slow_a2bb2o_2 | fall | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | rise rise | 751.7 | 741.9 | -1.3 | -1.3 | -1.1 | -1.7 |
| slow_heavy_inv_1 | rise | stage3 A0=0 S=1 | fall fall | 1050.5 | 1060.2 | +0.9 | +0.9 | +0.9 | failed |
| slow_heavy_inv_1 | fall | stage3 A0=1 S=1 | rise rise | 954.8 | 951.9 | -0.3 | -0.3 | -0.5 | +0.1 |

The column ends gives the output port's edge in ngspice's worst run and in OpenSTA's path. Each stage runs from its input pin to the next stage's input pin, or to the output port, in ngspice's latest run that ends on OpenSTA's edge. Errors are signed against ngspice, in ps and in percent of the stage's delay.

| path | input | stage | cell | ngspice ps | dmp_ceff_elmore ps | % | ours ps | % |
|---|---|---|---|---:|---:|---:|---:|---:|
| adder | rise | stage1 | fa_1 | 181.2 | +2.1 | +1.1 | +0.0 | +0.0 |
| adder | rise | stage2 | fa_1 | 323.9 | -1.0 | -0.3 | -10.7 | -3.3 |
| adder | rise | stage3 | nand2_1 | 64.3 | +4.5 | +7.0 | -4.1 | -6.4 |
| adder | fall | stage1 | fa_1 | 327.4 | +0.6 | +0.2 | -3.9 | -1.2 |
| adder | fall | stage2 | fa_1 | 375.7 | +1.5 | +0.4 | -4.5 | -1.2 |
| adder | fall | stage3 | nand2_1 | 54.1 | -2.2 | -4.1 | -3.5 | -6.5 |
| ebufn_light | rise | stage1 | inv_1 | 30.8 | +1.9 | +6.1 | -0.3 | -1.0 |
| ebufn_light | rise | stage2 | ebufn_2 | 98.8 | +1.4 | +1.5 | -1.0 | -1.0 |
| ebufn_light | rise | stage3 | inv_1 | 39.3 | -0.7 | -1.7 | -4.2 | -10.7 |
| ebufn_light | fall | stage1 | inv_1 | 63.6 | +0.9 | +1.4 | -0.5 | -0.8 |
| ebufn_light | fall | stage2 | ebufn_2 | 86.9 | +0.6 | +0.6 | -2.4 | -2.7 |
| ebufn_light | fall | stage3 | inv_1 | 28.9 | -1.2 | -4.2 | -2.6 | -8.8 |
| fo4_inv | rise | stage1 | inv_1 | 57.7 | +5.4 | +9.3 | -0.1 | -0.2 |
| fo4_inv | rise | stage2 | inv_1 | 101.9 | -2.0 | -2.0 | -7.3 | -7.1 |
| fo4_inv | rise | stage3 | inv_1 | 73.9 | -8.4 | -11.4 | -5.5 | -7.4 |
| fo4_inv | fall | stage1 | inv_1 | 109.2 | +3.6 | +3.3 | -0.6 | -0.6 |
| fo4_inv | fall | stage2 | inv_1 | 73.8 | -1.6 | -2.2 | -5.6 | -7.6 |
| fo4_inv | fall | stage3 | inv_1 | 98.3 | -8.5 | -8.7 | -8.6 | -8.7 |
| heavy_o311ai_1 | rise | stage1 | nand2_1 | 55.6 | +1.9 | +3.4 | -0.3 | -0.5 |
| heavy_o311ai_1 | rise | stage2 | o311ai_1 | 703.8 | -2.2 | -0.3 | -5.0 | -0.7 |
| heavy_o311ai_1 | rise | stage3 | buf_8 | 939.1 | -3.9 | -0.4 | +0.3 | +0.0 |
| heavy_o311ai_1 | fall | stage1 | nand2_1 | 83.4 | +0.8 | +1.0 | -0.4 | -0.5 |
| heavy_o311ai_1 | fall | stage2 | o311ai_1 | 238.2 | +11.6 | +4.9 | -8.4 | -3.5 |
| heavy_o311ai_1 | fall | stage3 | buf_8 | 553.6 | -13.0 | -2.3 | -10.9 | -2.0 |
| mux_select | rise | stage1 | mux2i_1 | 196.7 | +9.8 | +5.0 | -1.2 | -0.6 |
| mux_select | rise | stage2 | mux2i_1 | 161.8 | -3.5 | -2.2 | -11.0 | -5.5 |
| mux_select | rise | stage3 | inv_1 | 57.1 | +25.5 | +44.6 | +1.6 | +3.3 |
| mux_select | fall | stage1 | mux2i_1 | 516.1 | -0.0 | -0.0 | +0.7 | +0.1 |
| mux_select | fall | stage2 | mux2i_1 | 171.7 | -1.2 | -0.7 | -3.9 | -2.2 |
| mux_select | fall | stage3 | inv_1 | 45.9 | +2.1 | +4.7 | +2.0 | +4.4 |
| shielded_buf_8 | rise | stage1 | buf_8 | 209.4 | -6.9 | -3.3 | -2.1 | -1.0 |
| shielded_buf_8 | rise | stage2 | nand2_1 | 70.5 | +6.0 | +8.6 | -2.1 | -2.9 |
| shielded_buf_8 | rise | stage3 | inv_1 | 81.8 | -0.7 | -0.9 | -2.6 | -3.1 |
| shielded_buf_8 | fall | stage1 | buf_8 | 219.2 | +1.4 | +0.6 | -2.8 | -1.3 |
| shielded_buf_8 | fall | stage2 | nand2_1 | 117.9 | +4.6 | +3.9 | -10.8 | -9.1 |
| shielded_buf_8 | fall | stage3 | inv_1 | 50.8 | -2.1 | -4.2 | -2.9 | -5.8 |
| slow_a2bb2o_2 | rise | stage1 | a2bb2o_2 | 333.3 | -0.2 | -0.0 | -7.9 | -2.4 |
| slow_a2bb2o_2 | rise | stage2 | inv_1 | 69.3 | -2.6 | -3.7 | -5.5 | -7.9 |
| slow_a2bb2o_2 | rise | stage3 | o311ai_1 | 86.8 | -3.5 | -4.0 | -6.5 | -7.5 |
| slow_a2bb2o_2 | fall | stage1 | a2bb2o_2 | 472.9 | -7.6 | -1.6 | -7.0 | -1.5 |
| slow_a2bb2o_2 | fall | stage2 | inv_1 | 43.2 | +1.6 | +3.7 | -1.1 | -2.5 |
| slow_a2bb2o_2 | fall | stage3 | o311ai_1 | 235.6 | -3.7 | -1.6 | -4.7 | -2.0 |
| slow_heavy_inv_1 | rise | stage1 | inv_1 | 49.1 | +8.9 | +18.0 | failed |  |
| slow_heavy_inv_1 | rise | stage2 | inv_1 | 855.6 | +2.8 | +0.3 | failed |  |
| slow_heavy_inv_1 | rise | stage3 | mux2i_1 | 145.8 | -2.0 | -1.4 | failed |  |
| slow_heavy_inv_1 | fall | stage1 | inv_1 | 264.9 | +1.4 | +0.5 | +0.4 | +0.1 |
| slow_heavy_inv_1 | fall | stage2 | inv_1 | 407.2 | +3.9 | +1.0 | +7.6 | +1.9 |
| slow_heavy_inv_1 | fall | stage3 | mux2i_1 | 282.6 | -8.2 | -2.9 | -7.0 | -2.5 |

ngspice ran 42 combinations of side states and input edges, 25055 time points.

Our engine could not time these:

- slow_heavy_inv_1 rise: slow_heavy_inv_1.stage1 input rise: sky130_fd_sc_hd__inv_1 A rise to Y fall at 900 ps has a library delay of -0.0000000000352660930056702 s at 0.0000000000000001 F, which no relative error can judge

## tt_025C_1v20

| path | input | worst side states | ends | ngspice ps | dmp_ceff_elmore ps | dmp_ceff_elmore % | dmp_ceff_two_pole % | arnoldi % | ours % |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| adder | rise | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | rise rise | 1949.8 | 1944.2 | -0.3 | -0.3 | -0.2 | -3.9 |
| adder | fall | stage1 B=0 CIN=1, stage2 A=0 B=0, stage3 B=1 | rise rise | 2715.5 | 2724.3 | +0.3 | +0.3 | +0.5 | -2.8 |
| ebufn_light | rise | stage2 TE_B=0 | rise rise | 506.5 | 497.0 | -1.9 | -1.9 | +27.3 | -5.4 |
| ebufn_light | fall | stage2 TE_B=0 | fall fall | 513.5 | 508.2 | -1.0 | -1.0 | +10.7 | -6.4 |
| fo4_inv | rise | none | fall fall | 743.6 | 721.5 | -3.0 | -3.0 | -3.0 | -9.5 |
| fo4_inv | fall | none | rise rise | 947.4 | 910.8 | -3.9 | -3.9 | -3.9 | -9.2 |
| heavy_o311ai_1 | rise | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | rise rise | 6614.2 | 6652.1 | +0.6 | +0.6 | +0.5 | -0.2 |
| heavy_o311ai_1 | fall | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | fall fall | 2339.6 | 2261.1 | -3.4 | -3.4 | -3.2 | -6.0 |
| mux_select | rise | stage1 A1=1 S=0, stage2 A0=0 A1=1 | fall fall | 1461.5 | 1417.3 | -3.0 | -3.1 | -2.7 | -5.5 |
| mux_select | fall | stage1 A1=1 S=0, stage2 A0=1 A1=0 | fall fall | 3306.7 | 3334.2 | +0.8 | +0.8 | +0.7 | -0.3 |
| shielded_buf_8 | rise | stage2 B=1 | rise rise | 959.6 | 920.0 | -4.1 | -8.7 | -0.8 | -7.2 |
| shielded_buf_8 | fall | stage2 B=1 | fall fall | 984.0 | 907.2 | -7.8 | -12.8 | -7.2 | -15.0 |
| slow_a2bb2o_2 | rise | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | fall fall | 2205.5 | 2124.7 | -3.7 | -3.7 | -3.3 | -5.0 |
| slow_a2bb2o_2 | fall | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | rise rise | 3336.5 | 3273.2 | -1.9 | -1.9 | -1.8 | -2.4 |
| slow_heavy_inv_1 | rise | stage3 A0=0 S=1 | fall fall | 4684.8 | 4697.3 | +0.3 | +0.3 | +0.3 | -0.1 |
| slow_heavy_inv_1 | fall | stage3 A0=1 S=1 | rise rise | 3395.4 | 3337.7 | -1.7 | -1.7 | -1.9 | -2.3 |

The column ends gives the output port's edge in ngspice's worst run and in OpenSTA's path. Each stage runs from its input pin to the next stage's input pin, or to the output port, in ngspice's latest run that ends on OpenSTA's edge. Errors are signed against ngspice, in ps and in percent of the stage's delay.

| path | input | stage | cell | ngspice ps | dmp_ceff_elmore ps | % | ours ps | % |
|---|---|---|---|---:|---:|---:|---:|---:|
| adder | rise | stage1 | fa_1 | 583.7 | +7.0 | +1.2 | +0.5 | +0.1 |
| adder | rise | stage2 | fa_1 | 1144.9 | -30.1 | -2.6 | -51.7 | -4.5 |
| adder | rise | stage3 | nand2_1 | 221.3 | +17.4 | +7.9 | -25.8 | -11.6 |
| adder | fall | stage1 | fa_1 | 1169.0 | -0.5 | -0.0 | -15.6 | -1.3 |
| adder | fall | stage2 | fa_1 | 1298.0 | +19.1 | +1.5 | -27.1 | -2.1 |
| adder | fall | stage3 | nand2_1 | 248.5 | -9.8 | -3.9 | -33.1 | -13.3 |
| ebufn_light | rise | stage1 | inv_1 | 71.4 | +2.0 | +2.8 | +0.2 | +0.3 |
| ebufn_light | rise | stage2 | ebufn_2 | 298.5 | -1.4 | -0.5 | -4.8 | -1.6 |
| ebufn_light | rise | stage3 | inv_1 | 136.6 | -10.1 | -7.4 | -22.7 | -16.6 |
| ebufn_light | fall | stage1 | inv_1 | 129.1 | +4.1 | +3.2 | +0.3 | +0.2 |
| ebufn_light | fall | stage2 | ebufn_2 | 275.6 | -4.4 | -1.6 | -18.7 | -6.8 |
| ebufn_light | fall | stage3 | inv_1 | 108.9 | -5.1 | -4.6 | -14.5 | -13.3 |
| fo4_inv | rise | stage1 | inv_1 | 180.7 | +10.3 | +5.7 | +0.3 | +0.2 |
| fo4_inv | rise | stage2 | inv_1 | 294.5 | +5.7 | +1.9 | -28.9 | -9.8 |
| fo4_inv | rise | stage3 | inv_1 | 268.4 | -38.1 | -14.2 | -42.0 | -15.6 |
| fo4_inv | fall | stage1 | inv_1 | 360.4 | +26.2 | +7.3 | -1.0 | -0.3 |
| fo4_inv | fall | stage2 | inv_1 | 259.1 | -23.7 | -9.1 | -40.0 | -15.4 |
| fo4_inv | fall | stage3 | inv_1 | 327.9 | -39.0 | -11.9 | -46.5 | -14.2 |
| heavy_o311ai_1 | rise | stage1 | nand2_1 | 193.4 | +2.0 | +1.0 | -0.8 | -0.4 |
| heavy_o311ai_1 | rise | stage2 | o311ai_1 | 2733.8 | +41.4 | +1.5 | -54.0 | -2.0 |
| heavy_o311ai_1 | rise | stage3 | buf_8 | 3687.0 | -5.5 | -0.1 | +41.9 | +1.1 |
| heavy_o311ai_1 | fall | stage1 | nand2_1 | 295.5 | +3.8 | +1.3 | +0.3 | +0.1 |
| heavy_o311ai_1 | fall | stage2 | o311ai_1 | 632.6 | +14.7 | +2.3 | -19.8 | -3.1 |
| heavy_o311ai_1 | fall | stage3 | buf_8 | 1411.6 | -97.1 | -6.9 | -121.0 | -8.6 |
| mux_select | rise | stage1 | mux2i_1 | 493.5 | +32.3 | +6.5 | +12.0 | +2.4 |
| mux_select | rise | stage2 | mux2i_1 | 764.4 | -78.2 | -10.2 | -108.6 | -14.2 |
| mux_select | rise | stage3 | inv_1 | 203.6 | +1.7 | +0.8 | +16.6 | +8.2 |
| mux_select | fall | stage1 | mux2i_1 | 1948.1 | +35.8 | +1.8 | -1.6 | -0.1 |
| mux_select | fall | stage2 | mux2i_1 | 1160.0 | -15.1 | -1.3 | -24.0 | -2.1 |
| mux_select | fall | stage3 | inv_1 | 198.6 | +6.8 | +3.4 | +15.5 | +7.8 |
| shielded_buf_8 | rise | stage1 | buf_8 | 467.2 | -8.1 | -1.7 | -7.2 | -1.5 |
| shielded_buf_8 | rise | stage2 | nand2_1 | 230.7 | -4.0 | -1.8 | -26.8 | -11.6 |
| shielded_buf_8 | rise | stage3 | inv_1 | 261.7 | -27.5 | -10.5 | -35.1 | -13.4 |
| shielded_buf_8 | fall | stage1 | buf_8 | 523.3 | -0.0 | -0.0 | -13.4 | -2.6 |
| shielded_buf_8 | fall | stage2 | nand2_1 | 310.2 | -52.2 | -16.8 | -96.6 | -31.1 |
| shielded_buf_8 | fall | stage3 | inv_1 | 150.5 | -24.6 | -16.3 | -37.9 | -25.2 |
| slow_a2bb2o_2 | rise | stage1 | a2bb2o_2 | 1724.4 | -35.0 | -2.0 | -37.1 | -2.2 |
| slow_a2bb2o_2 | rise | stage2 | inv_1 | 234.6 | -23.5 | -10.0 | -42.4 | -18.1 |
| slow_a2bb2o_2 | rise | stage3 | o311ai_1 | 246.5 | -22.2 | -9.0 | -30.6 | -12.4 |
| slow_a2bb2o_2 | fall | stage1 | a2bb2o_2 | 2209.0 | -31.1 | -1.4 | -21.8 | -1.0 |
| slow_a2bb2o_2 | fall | stage2 | inv_1 | 206.9 | -7.3 | -3.5 | -20.4 | -9.9 |
| slow_a2bb2o_2 | fall | stage3 | o311ai_1 | 920.6 | -24.9 | -2.7 | -37.3 | -4.1 |
| slow_heavy_inv_1 | rise | stage1 | inv_1 | 765.6 | +22.9 | +3.0 | +1.1 | +0.1 |
| slow_heavy_inv_1 | rise | stage2 | inv_1 | 2735.0 | +23.5 | +0.9 | +19.6 | +0.7 |
| slow_heavy_inv_1 | rise | stage3 | mux2i_1 | 1184.3 | -34.0 | -2.9 | -23.8 | -2.0 |
| slow_heavy_inv_1 | fall | stage1 | inv_1 | 1515.7 | +12.6 | +0.8 | -4.6 | -0.3 |
| slow_heavy_inv_1 | fall | stage2 | inv_1 | 890.5 | +36.4 | +4.1 | +42.8 | +4.8 |
| slow_heavy_inv_1 | fall | stage3 | mux2i_1 | 989.2 | -106.7 | -10.8 | -117.3 | -11.9 |

ngspice ran 42 combinations of side states and input edges, 28668 time points.

