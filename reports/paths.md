# Paths

Written by `uptic paths --corner tt_025C_1v80 --corner tt_025C_1v20 --workers 6`. Each path and input edge gives ngspice's total from the input port to the output port, the worst over every combination of the stages' side states, with the states that gave it. OpenSTA times the same netlist, SPEF and SDC from our Liberty with each of its delay calculators, and our engine sums its stage delays (the current-source driver of the nets into each stage's net) in the worst states. The spec row paths gates the default calculator, dmp_ceff_elmore; the other columns gate nothing.

## tt_025C_1v80

| path | input | worst side states | ends | ngspice ps | dmp_ceff_elmore ps | dmp_ceff_elmore % | dmp_ceff_two_pole % | arnoldi % | ours % |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| adder | rise | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | rise rise | 572.5 | 575.8 | +0.6 | +0.6 | +0.7 | -0.7 |
| adder | fall | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | fall fall | 763.6 | 772.3 | +1.1 | +1.1 | +1.5 | +0.3 |
| ebufn_light | rise | stage2 TE_B=0 | rise rise | 169.2 | 172.6 | +2.0 | +2.0 | +52.8 | +0.6 |
| ebufn_light | fall | stage2 TE_B=0 | fall fall | 184.0 | 182.9 | -0.6 | -0.6 | +10.6 | -1.0 |
| fo4_inv | rise | none | fall fall | 239.8 | 227.1 | -5.3 | -5.3 | -5.3 | -1.3 |
| fo4_inv | fall | none | rise rise | 293.0 | 281.9 | -3.8 | -3.8 | -3.8 | +0.8 |
| heavy_o311ai_1 | rise | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | rise rise | 1700.8 | 1674.3 | -1.6 | -1.6 | -1.6 | -0.5 |
| heavy_o311ai_1 | fall | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | fall fall | 885.7 | 878.6 | -0.8 | -0.8 | -0.2 | -0.4 |
| mux_select | rise | stage1 A1=0 S=0, stage2 A0=0 A1=1 | fall rise | 453.6 | 445.3 | -1.8 | -1.9 | -1.1 | -0.1 |
| mux_select | fall | stage1 A1=1 S=0, stage2 A0=1 A1=0 | fall fall | 743.7 | 731.2 | -1.7 | -1.7 | -1.9 | -0.3 |
| receivers_fanout_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 163.5 | 156.5 | -4.3 | -4.3 | -4.3 | -3.8 |
| receivers_fanout_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 186.4 | 178.7 | -4.1 | -4.1 | -4.1 | -3.0 |
| receivers_four_inv_1 | rise | none | fall fall | 196.8 | 179.0 | -9.0 | -9.0 | -9.0 | -5.4 |
| receivers_four_inv_1 | fall | none | rise rise | 247.8 | 228.3 | -7.9 | -7.9 | -7.9 | -2.7 |
| receivers_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 119.3 | 120.0 | +0.5 | +0.5 | +0.6 | +0.4 |
| receivers_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 145.8 | 145.8 | -0.0 | -0.0 | +0.2 | -0.2 |
| receivers_six_inv_1 | rise | none | fall fall | 292.8 | 266.9 | -8.9 | -8.9 | -8.9 | -3.8 |
| receivers_six_inv_1 | fall | none | rise rise | 368.6 | 340.4 | -7.7 | -7.7 | -7.7 | -1.0 |
| resistive_buf_8 | rise | stage2 B=1 | rise rise | 1722.9 | 1669.9 | -3.1 | -9.4 | +7.1 | -3.8 |
| resistive_buf_8 | fall | stage2 B=1 | fall fall | 1607.7 | 1549.0 | -3.7 | -7.2 | +6.6 | failed |
| resistive_inv_1 | rise | none | fall fall | 1317.7 | 1272.0 | -3.5 | -11.5 | +13.5 | failed |
| resistive_inv_1 | fall | none | rise rise | 1531.3 | 1497.5 | -2.2 | -6.8 | +10.1 | failed |
| shielded_buf_8 | rise | stage2 B=1 | rise rise | 364.9 | 357.9 | -1.9 | -7.8 | +1.4 | +0.4 |
| shielded_buf_8 | fall | stage2 B=1 | fall fall | 398.3 | 394.1 | -1.1 | -6.0 | -0.0 | -2.0 |
| slow_a2bb2o_2 | rise | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | fall fall | 487.9 | 483.6 | -0.9 | -1.0 | -0.1 | -2.0 |
| slow_a2bb2o_2 | fall | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | rise rise | 745.0 | 731.7 | -1.8 | -1.8 | -1.6 | -1.1 |
| slow_heavy_inv_1 | rise | stage3 A0=0 S=1 | fall fall | 952.8 | 966.0 | +1.4 | +1.4 | +1.4 | failed |
| slow_heavy_inv_1 | fall | stage3 A0=1 S=1 | rise rise | 888.6 | 907.6 | +2.1 | +2.1 | +2.0 | +4.0 |

The column ends gives the output port's edge in ngspice's worst run and in OpenSTA's path. Each stage runs from its input pin to the next stage's input pin, or to the output port, in ngspice's latest run that ends on OpenSTA's edge. Errors are signed against ngspice, in ps and in percent of the stage's delay.

| path | input | stage | cell | ngspice ps | dmp_ceff_elmore ps | % | ours ps | % |
|---|---|---|---|---:|---:|---:|---:|---:|
| adder | rise | stage1 | fa_1 | 184.3 | +0.0 | +0.0 | -0.1 | -0.0 |
| adder | rise | stage2 | fa_1 | 323.9 | -6.7 | -2.1 | -6.4 | -2.0 |
| adder | rise | stage3 | nand2_1 | 64.3 | +9.9 | +15.4 | +2.4 | +3.7 |
| adder | fall | stage1 | fa_1 | 333.8 | -0.7 | -0.2 | -4.0 | -1.2 |
| adder | fall | stage2 | fa_1 | 375.8 | +10.1 | +2.7 | +7.0 | +1.9 |
| adder | fall | stage3 | nand2_1 | 54.0 | -0.7 | -1.3 | -0.4 | -0.8 |
| ebufn_light | rise | stage1 | inv_1 | 30.4 | -0.5 | -1.5 | -0.2 | -0.7 |
| ebufn_light | rise | stage2 | ebufn_2 | 99.4 | +1.8 | +1.8 | +2.4 | +2.4 |
| ebufn_light | rise | stage3 | inv_1 | 39.4 | +2.0 | +5.2 | -1.1 | -2.8 |
| ebufn_light | fall | stage1 | inv_1 | 66.2 | -0.7 | -1.0 | -0.5 | -0.8 |
| ebufn_light | fall | stage2 | ebufn_2 | 88.9 | +1.2 | +1.4 | +0.6 | +0.6 |
| ebufn_light | fall | stage3 | inv_1 | 28.8 | -1.6 | -5.6 | -1.9 | -6.6 |
| fo4_inv | rise | stage1 | inv_1 | 60.8 | -0.7 | -1.2 | -0.3 | -0.4 |
| fo4_inv | rise | stage2 | inv_1 | 105.1 | -4.3 | -4.1 | -0.4 | -0.4 |
| fo4_inv | rise | stage3 | inv_1 | 73.9 | -7.7 | -10.4 | -2.4 | -3.3 |
| fo4_inv | fall | stage1 | inv_1 | 121.0 | -3.6 | -3.0 | -1.2 | -1.0 |
| fo4_inv | fall | stage2 | inv_1 | 73.6 | -6.5 | -8.8 | -1.4 | -1.9 |
| fo4_inv | fall | stage3 | inv_1 | 98.3 | -1.0 | -1.0 | +5.0 | +5.1 |
| heavy_o311ai_1 | rise | stage1 | nand2_1 | 57.0 | -0.3 | -0.4 | -0.1 | -0.2 |
| heavy_o311ai_1 | rise | stage2 | o311ai_1 | 704.7 | -16.0 | -2.3 | -3.6 | -0.5 |
| heavy_o311ai_1 | rise | stage3 | buf_8 | 939.1 | -10.3 | -1.1 | -4.5 | -0.5 |
| heavy_o311ai_1 | fall | stage1 | nand2_1 | 92.9 | -0.6 | -0.7 | -0.7 | -0.7 |
| heavy_o311ai_1 | fall | stage2 | o311ai_1 | 239.2 | +1.0 | +0.4 | -4.7 | -2.0 |
| heavy_o311ai_1 | fall | stage3 | buf_8 | 553.6 | -7.5 | -1.3 | +1.9 | +0.3 |
| mux_select | rise | stage1 | mux2i_1 | 205.1 | +0.3 | +0.1 | -1.4 | -0.7 |
| mux_select | rise | stage2 | mux2i_1 | 161.8 | -5.2 | -3.2 | -2.2 | -1.1 |
| mux_select | rise | stage3 | inv_1 | 57.2 | +26.2 | +45.8 | +3.0 | +6.2 |
| mux_select | fall | stage1 | mux2i_1 | 526.1 | -11.4 | -2.2 | -1.5 | -0.3 |
| mux_select | fall | stage2 | mux2i_1 | 171.7 | -3.5 | -2.0 | -3.3 | -1.9 |
| mux_select | fall | stage3 | inv_1 | 45.9 | +2.4 | +5.3 | +2.4 | +5.1 |
| receivers_fanout_nand2_1 | rise | stage1 | nand2_1 | 47.4 | -0.5 | -1.0 | -0.7 | -1.4 |
| receivers_fanout_nand2_1 | rise | stage2 | nand2_1 | 65.7 | -4.6 | -6.9 | -3.3 | -5.1 |
| receivers_fanout_nand2_1 | rise | stage3 | nand2_1 | 50.4 | -2.0 | -3.9 | -2.2 | -4.3 |
| receivers_fanout_nand2_1 | fall | stage1 | nand2_1 | 69.7 | -1.1 | -1.5 | -1.2 | -1.8 |
| receivers_fanout_nand2_1 | fall | stage2 | nand2_1 | 50.1 | -1.9 | -3.7 | -1.4 | -2.7 |
| receivers_fanout_nand2_1 | fall | stage3 | nand2_1 | 66.5 | -4.8 | -7.2 | -3.0 | -4.5 |
| receivers_four_inv_1 | rise | stage1 | inv_1 | 36.3 | +0.1 | +0.2 | -0.1 | -0.2 |
| receivers_four_inv_1 | rise | stage2 | inv_1 | 93.2 | -8.7 | -9.4 | -6.3 | -6.8 |
| receivers_four_inv_1 | rise | stage3 | inv_1 | 67.3 | -9.1 | -13.5 | -4.2 | -6.2 |
| receivers_four_inv_1 | fall | stage1 | inv_1 | 81.2 | -3.1 | -3.9 | -2.0 | -2.5 |
| receivers_four_inv_1 | fall | stage2 | inv_1 | 67.3 | -9.4 | -13.9 | -4.2 | -6.3 |
| receivers_four_inv_1 | fall | stage3 | inv_1 | 99.2 | -7.0 | -7.1 | -0.3 | -0.3 |
| receivers_nand2_1 | rise | stage1 | nand2_1 | 44.5 | -0.6 | -1.4 | -0.7 | -1.6 |
| receivers_nand2_1 | rise | stage2 | nand2_1 | 43.6 | +0.9 | +2.0 | +1.8 | +4.1 |
| receivers_nand2_1 | rise | stage3 | nand2_1 | 31.2 | +0.4 | +1.2 | -0.7 | -2.1 |
| receivers_nand2_1 | fall | stage1 | nand2_1 | 72.5 | -0.8 | -1.1 | -1.1 | -1.5 |
| receivers_nand2_1 | fall | stage2 | nand2_1 | 32.9 | +1.1 | +3.4 | +1.0 | +3.2 |
| receivers_nand2_1 | fall | stage3 | nand2_1 | 40.4 | -0.4 | -0.9 | -0.2 | -0.4 |
| receivers_six_inv_1 | rise | stage1 | inv_1 | 60.7 | -1.0 | -1.7 | -0.4 | -0.6 |
| receivers_six_inv_1 | rise | stage2 | inv_1 | 135.2 | -12.1 | -8.9 | -5.0 | -3.7 |
| receivers_six_inv_1 | rise | stage3 | inv_1 | 96.9 | -12.8 | -13.3 | -5.6 | -5.8 |
| receivers_six_inv_1 | fall | stage1 | inv_1 | 128.9 | -5.3 | -4.1 | -1.7 | -1.3 |
| receivers_six_inv_1 | fall | stage2 | inv_1 | 96.8 | -12.8 | -13.2 | -5.7 | -5.9 |
| receivers_six_inv_1 | fall | stage3 | inv_1 | 142.9 | -10.2 | -7.1 | +3.8 | +2.6 |
| resistive_buf_8 | rise | stage1 | buf_8 | 286.2 | -1.9 | -0.7 | -2.0 | -0.7 |
| resistive_buf_8 | rise | stage2 | nand2_1 | 566.2 | -9.7 | -1.7 | -24.3 | -4.3 |
| resistive_buf_8 | rise | stage3 | inv_1 | 870.5 | -41.4 | -4.8 | -39.6 | -4.5 |
| resistive_buf_8 | fall | stage1 | buf_8 | 313.3 | +0.9 | +0.3 | failed |  |
| resistive_buf_8 | fall | stage2 | nand2_1 | 771.2 | -60.4 | -7.8 | failed |  |
| resistive_buf_8 | fall | stage3 | inv_1 | 523.2 | +0.8 | +0.1 | failed |  |
| resistive_inv_1 | rise | stage1 | inv_1 | 229.5 | +4.2 | +1.8 | failed |  |
| resistive_inv_1 | rise | stage2 | inv_1 | 661.0 | -39.9 | -6.0 | failed |  |
| resistive_inv_1 | rise | stage3 | inv_1 | 427.2 | -10.0 | -2.3 | failed |  |
| resistive_inv_1 | fall | stage1 | inv_1 | 439.7 | -22.9 | -5.2 | failed |  |
| resistive_inv_1 | fall | stage2 | inv_1 | 432.4 | -13.8 | -3.2 | failed |  |
| resistive_inv_1 | fall | stage3 | inv_1 | 659.2 | +2.9 | +0.4 | failed |  |
| shielded_buf_8 | rise | stage1 | buf_8 | 212.6 | -10.3 | -4.8 | -2.7 | -1.2 |
| shielded_buf_8 | rise | stage2 | nand2_1 | 70.5 | -1.8 | -2.6 | -2.8 | -3.9 |
| shielded_buf_8 | rise | stage3 | inv_1 | 81.8 | +5.1 | +6.2 | +6.9 | +8.4 |
| shielded_buf_8 | fall | stage1 | buf_8 | 229.6 | -6.6 | -2.9 | -3.7 | -1.6 |
| shielded_buf_8 | fall | stage2 | nand2_1 | 117.9 | +1.5 | +1.3 | -6.3 | -5.3 |
| shielded_buf_8 | fall | stage3 | inv_1 | 50.8 | +0.9 | +1.7 | +1.9 | +3.8 |
| slow_a2bb2o_2 | rise | stage1 | a2bb2o_2 | 331.6 | -3.9 | -1.2 | -7.0 | -2.1 |
| slow_a2bb2o_2 | rise | stage2 | inv_1 | 69.5 | -0.3 | -0.4 | -0.0 | -0.0 |
| slow_a2bb2o_2 | rise | stage3 | o311ai_1 | 86.8 | -0.1 | -0.1 | -2.5 | -2.9 |
| slow_a2bb2o_2 | fall | stage1 | a2bb2o_2 | 466.6 | -11.8 | -2.5 | -7.2 | -1.5 |
| slow_a2bb2o_2 | fall | stage2 | inv_1 | 42.8 | -1.5 | -3.5 | -0.5 | -1.3 |
| slow_a2bb2o_2 | fall | stage3 | o311ai_1 | 235.6 | +0.0 | +0.0 | -0.1 | -0.1 |
| slow_heavy_inv_1 | rise | stage1 | inv_1 | 55.6 | -0.8 | -1.4 | failed |  |
| slow_heavy_inv_1 | rise | stage2 | inv_1 | 752.4 | +15.8 | +2.1 | failed |  |
| slow_heavy_inv_1 | rise | stage3 | mux2i_1 | 144.8 | -1.9 | -1.3 | failed |  |
| slow_heavy_inv_1 | fall | stage1 | inv_1 | 252.1 | -4.5 | -1.8 | +0.7 | +0.3 |
| slow_heavy_inv_1 | fall | stage2 | inv_1 | 370.6 | +21.2 | +5.7 | +31.1 | +8.4 |
| slow_heavy_inv_1 | fall | stage3 | mux2i_1 | 265.9 | +2.3 | +0.9 | +3.9 | +1.5 |

ngspice ran 54 combinations of side states and input edges, 45981 time points.

Our engine could not time these:

- resistive_buf_8 fall: resistive_buf_8.stage3 input fall: sky130_fd_sc_hd__inv_1 A rise to Y fall at 764.4261313991677 ps has a library delay of -0.000000000010339336191652465 s at 0.0000000000000001 F, which no relative error can judge
- resistive_inv_1 rise: resistive_inv_1.stage3 input rise: sky130_fd_sc_hd__inv_1 A rise to Y fall at 653.2862033265772 ps has a library delay of -0.00000000000441286444271834 s at 0.0000000000000001 F, which no relative error can judge
- resistive_inv_1 fall: resistive_inv_1.stage2 input fall: sky130_fd_sc_hd__inv_1 A rise to Y fall at 631.4519124103106 ps has a library delay of -0.0000000000032485636327632966 s at 0.0000000000000001 F, which no relative error can judge
- slow_heavy_inv_1 rise: slow_heavy_inv_1.stage1 input rise: sky130_fd_sc_hd__inv_1 A rise to Y fall at 900 ps has a library delay of -0.00000000001835916334347322 s at 0.0000000000000001 F, which no relative error can judge

## tt_025C_1v20

| path | input | worst side states | ends | ngspice ps | dmp_ceff_elmore ps | dmp_ceff_elmore % | dmp_ceff_two_pole % | arnoldi % | ours % |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| adder | rise | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | rise rise | 1986.1 | 2032.4 | +2.3 | +2.3 | +2.5 | -1.0 |
| adder | fall | stage1 B=0 CIN=1, stage2 A=0 B=0, stage3 B=1 | rise rise | 2774.4 | 2854.4 | +2.9 | +2.9 | +3.1 | +0.0 |
| ebufn_light | rise | stage2 TE_B=0 | rise rise | 518.4 | 522.9 | +0.9 | +0.9 | +36.7 | -1.7 |
| ebufn_light | fall | stage2 TE_B=0 | fall fall | 543.3 | 541.7 | -0.3 | -0.3 | +11.6 | -1.7 |
| fo4_inv | rise | none | fall fall | 790.1 | 751.8 | -4.8 | -4.8 | -4.8 | -2.4 |
| fo4_inv | fall | none | rise rise | 1027.9 | 1001.3 | -2.6 | -2.6 | -2.6 | -0.5 |
| heavy_o311ai_1 | rise | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | rise rise | 6810.7 | 6765.7 | -0.7 | -0.7 | -0.7 | +0.4 |
| heavy_o311ai_1 | fall | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | fall fall | 2464.0 | 2494.7 | +1.2 | +1.2 | +1.5 | +1.3 |
| mux_select | rise | stage1 A1=1 S=0, stage2 A0=0 A1=1 | fall fall | 1512.0 | 1533.0 | +1.4 | +1.3 | +2.1 | +3.0 |
| mux_select | fall | stage1 A1=1 S=0, stage2 A0=1 A1=0 | fall fall | 3368.5 | 3316.0 | -1.6 | -1.6 | -1.7 | -0.6 |
| receivers_fanout_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 451.6 | 433.4 | -4.0 | -4.0 | -4.0 | -8.0 |
| receivers_fanout_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 523.0 | 518.4 | -0.9 | -0.9 | -0.9 | -4.7 |
| receivers_four_inv_1 | rise | none | fall fall | 563.8 | 501.9 | -11.0 | -11.0 | -11.0 | -8.4 |
| receivers_four_inv_1 | fall | none | rise rise | 727.2 | 685.0 | -5.8 | -5.8 | -5.8 | -3.0 |
| receivers_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 326.8 | 331.6 | +1.5 | +1.5 | +1.5 | -3.4 |
| receivers_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 388.5 | 397.0 | +2.2 | +2.2 | +2.2 | -1.9 |
| receivers_six_inv_1 | rise | none | fall fall | 825.9 | 735.6 | -10.9 | -10.9 | -10.9 | -6.5 |
| receivers_six_inv_1 | fall | none | rise rise | 1073.1 | 999.0 | -6.9 | -6.9 | -6.9 | -1.7 |
| resistive_buf_8 | rise | stage2 B=1 | rise rise | 4102.0 | 3974.7 | -3.1 | -7.9 | +4.7 | -4.6 |
| resistive_buf_8 | fall | stage2 B=1 | fall fall | 4140.3 | 3963.8 | -4.3 | -5.6 | +0.1 | -3.7 |
| resistive_inv_1 | rise | none | fall fall | 3669.7 | 3544.0 | -3.4 | -5.9 | +5.3 | -2.5 |
| resistive_inv_1 | fall | none | rise rise | 4666.7 | 4766.2 | +2.1 | +1.1 | +6.6 | +1.8 |
| shielded_buf_8 | rise | stage2 B=1 | rise rise | 994.9 | 990.3 | -0.5 | -5.2 | +2.7 | -1.8 |
| shielded_buf_8 | fall | stage2 B=1 | fall fall | 1065.2 | 1033.5 | -3.0 | -8.9 | -2.4 | -7.1 |
| slow_a2bb2o_2 | rise | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | fall fall | 2234.1 | 2238.9 | +0.2 | +0.2 | +0.7 | -0.7 |
| slow_a2bb2o_2 | fall | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | rise rise | 3591.7 | 3526.8 | -1.8 | -1.8 | -1.7 | -1.2 |
| slow_heavy_inv_1 | rise | stage3 A0=0 S=1 | fall fall | 4514.3 | 4593.9 | +1.8 | +1.8 | +1.8 | +2.4 |
| slow_heavy_inv_1 | fall | stage3 A0=1 S=1 | rise rise | 3591.0 | 3758.1 | +4.7 | +4.7 | +4.6 | +6.6 |

The column ends gives the output port's edge in ngspice's worst run and in OpenSTA's path. Each stage runs from its input pin to the next stage's input pin, or to the output port, in ngspice's latest run that ends on OpenSTA's edge. Errors are signed against ngspice, in ps and in percent of the stage's delay.

| path | input | stage | cell | ngspice ps | dmp_ceff_elmore ps | % | ours ps | % |
|---|---|---|---|---:|---:|---:|---:|---:|
| adder | rise | stage1 | fa_1 | 619.8 | -0.1 | -0.0 | -2.0 | -0.3 |
| adder | rise | stage2 | fa_1 | 1144.8 | -12.7 | -1.1 | -20.4 | -1.8 |
| adder | rise | stage3 | nand2_1 | 221.5 | +59.1 | +26.7 | +2.4 | +1.1 |
| adder | fall | stage1 | fa_1 | 1227.7 | -2.2 | -0.2 | -16.1 | -1.3 |
| adder | fall | stage2 | fa_1 | 1298.1 | +50.1 | +3.9 | +10.1 | +0.8 |
| adder | fall | stage3 | nand2_1 | 248.6 | +32.1 | +12.9 | +6.6 | +2.6 |
| ebufn_light | rise | stage1 | inv_1 | 77.9 | -0.4 | -0.6 | -0.0 | -0.0 |
| ebufn_light | rise | stage2 | ebufn_2 | 303.8 | +0.0 | +0.0 | +1.9 | +0.6 |
| ebufn_light | rise | stage3 | inv_1 | 136.6 | +5.0 | +3.7 | -10.8 | -7.9 |
| ebufn_light | fall | stage1 | inv_1 | 157.8 | -0.5 | -0.3 | -0.4 | -0.2 |
| ebufn_light | fall | stage2 | ebufn_2 | 276.5 | +0.9 | +0.3 | -2.4 | -0.9 |
| ebufn_light | fall | stage3 | inv_1 | 108.9 | -1.9 | -1.8 | -6.2 | -5.7 |
| fo4_inv | rise | stage1 | inv_1 | 209.3 | -1.7 | -0.8 | -0.8 | -0.4 |
| fo4_inv | rise | stage2 | inv_1 | 312.6 | +0.4 | +0.1 | -1.0 | -0.3 |
| fo4_inv | rise | stage3 | inv_1 | 268.1 | -37.0 | -13.8 | -17.0 | -6.3 |
| fo4_inv | fall | stage1 | inv_1 | 441.5 | -4.6 | -1.0 | -2.6 | -0.6 |
| fo4_inv | fall | stage2 | inv_1 | 258.2 | -24.3 | -9.4 | -8.1 | -3.1 |
| fo4_inv | fall | stage3 | inv_1 | 328.2 | +2.2 | +0.7 | +5.2 | +1.6 |
| heavy_o311ai_1 | rise | stage1 | nand2_1 | 218.3 | -1.9 | -0.9 | -1.4 | -0.6 |
| heavy_o311ai_1 | rise | stage2 | o311ai_1 | 2741.4 | -16.3 | -0.6 | -28.6 | -1.0 |
| heavy_o311ai_1 | rise | stage3 | buf_8 | 3851.0 | -26.7 | -0.7 | +57.2 | +1.5 |
| heavy_o311ai_1 | fall | stage1 | nand2_1 | 374.2 | -4.0 | -1.1 | -1.6 | -0.4 |
| heavy_o311ai_1 | fall | stage2 | o311ai_1 | 635.5 | +14.0 | +2.2 | +10.5 | +1.7 |
| heavy_o311ai_1 | fall | stage3 | buf_8 | 1454.4 | +20.6 | +1.4 | +23.0 | +1.6 |
| mux_select | rise | stage1 | mux2i_1 | 544.1 | +13.6 | +2.5 | +10.7 | +2.0 |
| mux_select | rise | stage2 | mux2i_1 | 764.4 | -7.5 | -1.0 | -6.2 | -0.8 |
| mux_select | rise | stage3 | inv_1 | 203.6 | +14.9 | +7.3 | +40.4 | +19.8 |
| mux_select | fall | stage1 | mux2i_1 | 2009.9 | -11.7 | -0.6 | -5.8 | -0.3 |
| mux_select | fall | stage2 | mux2i_1 | 1160.1 | -60.7 | -5.2 | -39.1 | -3.4 |
| mux_select | fall | stage3 | inv_1 | 198.5 | +19.9 | +10.0 | +26.4 | +13.3 |
| receivers_fanout_nand2_1 | rise | stage1 | nand2_1 | 95.4 | +0.6 | +0.6 | -0.6 | -0.7 |
| receivers_fanout_nand2_1 | rise | stage2 | nand2_1 | 192.6 | -11.1 | -5.8 | -15.2 | -7.9 |
| receivers_fanout_nand2_1 | rise | stage3 | nand2_1 | 163.5 | -7.6 | -4.7 | -20.4 | -12.5 |
| receivers_fanout_nand2_1 | fall | stage1 | nand2_1 | 164.7 | +1.5 | +0.9 | +0.8 | +0.5 |
| receivers_fanout_nand2_1 | fall | stage2 | nand2_1 | 161.9 | -6.0 | -3.7 | -18.7 | -11.6 |
| receivers_fanout_nand2_1 | fall | stage3 | nand2_1 | 196.4 | -0.1 | -0.0 | -6.6 | -3.4 |
| receivers_four_inv_1 | rise | stage1 | inv_1 | 63.0 | +1.0 | +1.5 | +0.0 | +0.0 |
| receivers_four_inv_1 | rise | stage2 | inv_1 | 257.1 | -13.7 | -5.3 | -15.6 | -6.1 |
| receivers_four_inv_1 | rise | stage3 | inv_1 | 243.7 | -49.1 | -20.2 | -31.5 | -12.9 |
| receivers_four_inv_1 | fall | stage1 | inv_1 | 208.5 | +3.0 | +1.5 | +2.9 | +1.4 |
| receivers_four_inv_1 | fall | stage2 | inv_1 | 243.5 | -49.0 | -20.1 | -31.5 | -12.9 |
| receivers_four_inv_1 | fall | stage3 | inv_1 | 275.1 | +3.8 | +1.4 | +6.6 | +2.4 |
| receivers_nand2_1 | rise | stage1 | nand2_1 | 103.0 | -0.2 | -0.2 | -0.7 | -0.7 |
| receivers_nand2_1 | rise | stage2 | nand2_1 | 126.4 | +0.2 | +0.2 | -1.7 | -1.3 |
| receivers_nand2_1 | rise | stage3 | nand2_1 | 97.4 | +4.9 | +5.0 | -8.9 | -9.1 |
| receivers_nand2_1 | fall | stage1 | nand2_1 | 169.2 | -0.4 | -0.2 | -0.7 | -0.4 |
| receivers_nand2_1 | fall | stage2 | nand2_1 | 95.3 | +7.0 | +7.3 | -3.5 | -3.7 |
| receivers_nand2_1 | fall | stage3 | nand2_1 | 124.0 | +1.8 | +1.5 | -3.2 | -2.6 |
| receivers_six_inv_1 | rise | stage1 | inv_1 | 105.7 | +0.3 | +0.3 | -0.6 | -0.6 |
| receivers_six_inv_1 | rise | stage2 | inv_1 | 374.5 | -27.2 | -7.3 | -27.2 | -7.3 |
| receivers_six_inv_1 | rise | stage3 | inv_1 | 345.6 | -63.4 | -18.4 | -25.5 | -7.4 |
| receivers_six_inv_1 | fall | stage1 | inv_1 | 321.3 | -4.4 | -1.4 | -1.9 | -0.6 |
| receivers_six_inv_1 | fall | stage2 | inv_1 | 345.3 | -63.1 | -18.3 | -24.2 | -7.0 |
| receivers_six_inv_1 | fall | stage3 | inv_1 | 406.6 | -6.7 | -1.6 | +7.6 | +1.9 |
| resistive_buf_8 | rise | stage1 | buf_8 | 467.6 | -4.2 | -0.9 | -7.9 | -1.7 |
| resistive_buf_8 | rise | stage2 | nand2_1 | 1183.2 | -69.2 | -5.8 | -85.8 | -7.3 |
| resistive_buf_8 | rise | stage3 | inv_1 | 2451.1 | -53.9 | -2.2 | -93.0 | -3.8 |
| resistive_buf_8 | fall | stage1 | buf_8 | 540.8 | +0.1 | +0.0 | -9.8 | -1.8 |
| resistive_buf_8 | fall | stage2 | nand2_1 | 1957.8 | -149.0 | -7.6 | -150.1 | -7.7 |
| resistive_buf_8 | fall | stage3 | inv_1 | 1641.6 | -27.6 | -1.7 | +5.8 | +0.4 |
| resistive_inv_1 | rise | stage1 | inv_1 | 399.8 | -17.4 | -4.3 | -0.5 | -0.1 |
| resistive_inv_1 | rise | stage2 | inv_1 | 1845.6 | -90.0 | -4.9 | -98.9 | -5.4 |
| resistive_inv_1 | rise | stage3 | inv_1 | 1424.3 | -18.4 | -1.3 | +7.9 | +0.6 |
| resistive_inv_1 | fall | stage1 | inv_1 | 1324.8 | -12.2 | -0.9 | -1.8 | -0.1 |
| resistive_inv_1 | fall | stage2 | inv_1 | 1438.1 | -19.0 | -1.3 | +10.6 | +0.7 |
| resistive_inv_1 | fall | stage3 | inv_1 | 1903.9 | +130.7 | +6.9 | +73.8 | +3.9 |
| shielded_buf_8 | rise | stage1 | buf_8 | 502.4 | -16.7 | -3.3 | -9.8 | -1.9 |
| shielded_buf_8 | rise | stage2 | nand2_1 | 230.6 | +0.5 | +0.2 | -12.8 | -5.5 |
| shielded_buf_8 | rise | stage3 | inv_1 | 261.9 | +11.6 | +4.4 | +4.8 | +1.8 |
| shielded_buf_8 | fall | stage1 | buf_8 | 605.0 | -13.2 | -2.2 | -20.0 | -3.3 |
| shielded_buf_8 | fall | stage2 | nand2_1 | 309.7 | -15.0 | -4.8 | -47.1 | -15.2 |
| shielded_buf_8 | fall | stage3 | inv_1 | 150.5 | -3.4 | -2.3 | -8.5 | -5.6 |
| slow_a2bb2o_2 | rise | stage1 | a2bb2o_2 | 1753.9 | -12.0 | -0.7 | -22.0 | -1.3 |
| slow_a2bb2o_2 | rise | stage2 | inv_1 | 236.0 | +13.0 | +5.5 | +11.1 | +4.7 |
| slow_a2bb2o_2 | rise | stage3 | o311ai_1 | 244.1 | +3.8 | +1.5 | -4.0 | -1.6 |
| slow_a2bb2o_2 | fall | stage1 | a2bb2o_2 | 2460.9 | -57.9 | -2.4 | -21.0 | -0.9 |
| slow_a2bb2o_2 | fall | stage2 | inv_1 | 206.2 | -7.9 | -3.8 | -11.0 | -5.4 |
| slow_a2bb2o_2 | fall | stage3 | o311ai_1 | 924.6 | +0.9 | +0.1 | -9.6 | -1.0 |
| slow_heavy_inv_1 | rise | stage1 | inv_1 | 761.2 | -12.1 | -1.6 | -2.8 | -0.4 |
| slow_heavy_inv_1 | rise | stage2 | inv_1 | 2615.4 | +137.0 | +5.2 | +146.6 | +5.6 |
| slow_heavy_inv_1 | rise | stage3 | mux2i_1 | 1137.7 | -45.3 | -4.0 | -36.3 | -3.2 |
| slow_heavy_inv_1 | fall | stage1 | inv_1 | 1706.6 | -37.0 | -2.2 | -8.4 | -0.5 |
| slow_heavy_inv_1 | fall | stage2 | inv_1 | 928.5 | +154.4 | +16.6 | +186.7 | +20.1 |
| slow_heavy_inv_1 | fall | stage3 | mux2i_1 | 955.9 | +49.7 | +5.2 | +57.8 | +6.1 |

ngspice ran 54 combinations of side states and input edges, 74586 time points.

