# Paths

Written by `uptic paths --corner tt_025C_1v80 --corner tt_025C_1v20 --workers 6`. Each path and input edge gives ngspice's total from the input port to the output port, the worst over every combination of the stages' side states, with the states that gave it. OpenSTA times the same netlist, SPEF and SDC from our Liberty with each of its delay calculators, and our engine sums its stage delays (the current-source driver of the nets into each stage's net) in the worst states. The spec row paths gates the default calculator, dmp_ceff_elmore; the other columns gate nothing.

## tt_025C_1v80

| path | input | worst side states | ends | ngspice ps | dmp_ceff_elmore ps | dmp_ceff_elmore % | dmp_ceff_two_pole % | arnoldi % | ours % |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| adder | rise | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | rise rise | 572.5 | 579.3 | +1.2 | +1.2 | +1.3 | -0.7 |
| adder | fall | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | fall fall | 763.6 | 775.9 | +1.6 | +1.6 | +1.9 | +0.3 |
| ebufn_light | rise | stage2 TE_B=0 | rise rise | 169.2 | 174.6 | +3.2 | +3.2 | +53.7 | +0.6 |
| ebufn_light | fall | stage2 TE_B=0 | fall fall | 184.0 | 187.0 | +1.7 | +1.7 | +12.4 | -1.0 |
| fo4_inv | rise | none | fall fall | 239.8 | 242.8 | +1.2 | +1.2 | +1.2 | -1.3 |
| fo4_inv | fall | none | rise rise | 293.0 | 299.4 | +2.2 | +2.2 | +2.2 | +0.8 |
| heavy_o311ai_1 | rise | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | rise rise | 1700.8 | 1686.3 | -0.9 | -0.9 | -0.9 | -0.5 |
| heavy_o311ai_1 | fall | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | fall fall | 885.7 | 884.9 | -0.1 | -0.1 | +0.5 | -0.4 |
| mux_select | rise | stage1 A1=0 S=0, stage2 A0=0 A1=1 | fall fall | 453.6 | 455.3 | +0.4 | +0.2 | +1.3 | -0.1 |
| mux_select | fall | stage1 A1=1 S=0, stage2 A0=1 A1=0 | fall fall | 743.7 | 744.1 | +0.1 | +0.1 | -0.2 | -0.3 |
| receivers_fanout_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 163.5 | 166.6 | +1.9 | +1.9 | +1.9 | -3.8 |
| receivers_fanout_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 186.5 | 191.8 | +2.8 | +2.8 | +2.9 | -3.0 |
| receivers_four_inv_1 | rise | none | fall fall | 196.8 | 197.7 | +0.4 | +0.4 | +0.5 | -5.4 |
| receivers_four_inv_1 | fall | none | rise rise | 247.8 | 254.5 | +2.7 | +2.7 | +2.7 | -2.7 |
| receivers_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 119.3 | 124.9 | +4.7 | +4.7 | +4.7 | +0.3 |
| receivers_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 145.8 | 151.4 | +3.8 | +3.8 | +4.1 | -0.2 |
| receivers_six_inv_1 | rise | none | fall fall | 292.8 | 294.3 | +0.5 | +0.5 | +0.5 | -3.8 |
| receivers_six_inv_1 | fall | none | rise rise | 368.6 | 378.8 | +2.7 | +2.7 | +2.8 | -1.0 |
| resistive_buf_8 | rise | stage2 B=1 | rise rise | 1722.9 | 1671.8 | -3.0 | -9.4 | +7.3 | -3.8 |
| resistive_buf_8 | fall | stage2 B=1 | fall fall | 1607.7 | 1554.2 | -3.3 | -6.9 | +7.0 | failed |
| resistive_inv_1 | rise | none | fall fall | 1317.7 | 1276.6 | -3.1 | -11.2 | +13.9 | failed |
| resistive_inv_1 | fall | none | rise rise | 1531.3 | 1502.8 | -1.9 | -6.4 | +10.5 | failed |
| shielded_buf_8 | rise | stage2 B=1 | rise rise | 364.9 | 362.7 | -0.6 | -6.7 | +2.7 | +0.4 |
| shielded_buf_8 | fall | stage2 B=1 | fall fall | 398.3 | 402.3 | +1.0 | -4.2 | +1.9 | -2.0 |
| slow_a2bb2o_2 | rise | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | fall fall | 487.9 | 486.4 | -0.3 | -0.4 | +0.5 | -2.0 |
| slow_a2bb2o_2 | fall | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | rise rise | 745.0 | 739.0 | -0.8 | -0.8 | -0.7 | -1.1 |
| slow_heavy_inv_1 | rise | stage3 A0=0 S=1 | fall fall | 952.7 | 971.6 | +2.0 | +2.0 | +2.0 | failed |
| slow_heavy_inv_1 | fall | stage3 A0=1 S=1 | rise rise | 888.6 | 920.9 | +3.6 | +3.6 | +3.5 | +4.0 |

The column ends gives the output port's edge in ngspice's worst run and in OpenSTA's path. Each stage runs from its input pin to the next stage's input pin, or to the output port, in ngspice's latest run that ends on OpenSTA's edge. Errors are signed against ngspice, in ps and in percent of the stage's delay.

| path | input | stage | cell | ngspice ps | dmp_ceff_elmore ps | % | ours ps | % |
|---|---|---|---|---:|---:|---:|---:|---:|
| adder | rise | stage1 | fa_1 | 184.3 | +0.2 | +0.1 | -0.1 | -0.0 |
| adder | rise | stage2 | fa_1 | 323.9 | -4.2 | -1.3 | -6.4 | -2.0 |
| adder | rise | stage3 | nand2_1 | 64.3 | +10.9 | +16.9 | +2.4 | +3.7 |
| adder | fall | stage1 | fa_1 | 333.8 | -0.9 | -0.3 | -4.0 | -1.2 |
| adder | fall | stage2 | fa_1 | 375.8 | +13.0 | +3.5 | +7.0 | +1.9 |
| adder | fall | stage3 | nand2_1 | 54.0 | +0.2 | +0.4 | -0.4 | -0.8 |
| ebufn_light | rise | stage1 | inv_1 | 30.4 | +0.1 | +0.5 | -0.2 | -0.7 |
| ebufn_light | rise | stage2 | ebufn_2 | 99.4 | +2.8 | +2.9 | +2.4 | +2.4 |
| ebufn_light | rise | stage3 | inv_1 | 39.4 | +2.4 | +6.1 | -1.1 | -2.8 |
| ebufn_light | fall | stage1 | inv_1 | 66.2 | +0.1 | +0.1 | -0.5 | -0.8 |
| ebufn_light | fall | stage2 | ebufn_2 | 88.9 | +3.9 | +4.4 | +0.6 | +0.6 |
| ebufn_light | fall | stage3 | inv_1 | 28.8 | -0.9 | -3.1 | -1.9 | -6.6 |
| fo4_inv | rise | stage1 | inv_1 | 60.8 | +2.0 | +3.3 | -0.3 | -0.4 |
| fo4_inv | rise | stage2 | inv_1 | 105.2 | +5.5 | +5.2 | -0.4 | -0.4 |
| fo4_inv | rise | stage3 | inv_1 | 73.8 | -4.5 | -6.1 | -2.4 | -3.2 |
| fo4_inv | fall | stage1 | inv_1 | 121.0 | +4.9 | +4.1 | -1.2 | -1.0 |
| fo4_inv | fall | stage2 | inv_1 | 73.6 | -0.5 | -0.6 | -1.4 | -1.8 |
| fo4_inv | fall | stage3 | inv_1 | 98.4 | +2.0 | +2.0 | +5.0 | +5.1 |
| heavy_o311ai_1 | rise | stage1 | nand2_1 | 57.0 | +0.6 | +1.1 | -0.1 | -0.2 |
| heavy_o311ai_1 | rise | stage2 | o311ai_1 | 704.7 | -5.5 | -0.8 | -3.6 | -0.5 |
| heavy_o311ai_1 | rise | stage3 | buf_8 | 939.1 | -9.6 | -1.0 | -4.5 | -0.5 |
| heavy_o311ai_1 | fall | stage1 | nand2_1 | 92.9 | -0.3 | -0.3 | -0.7 | -0.7 |
| heavy_o311ai_1 | fall | stage2 | o311ai_1 | 239.2 | +5.0 | +2.1 | -4.7 | -2.0 |
| heavy_o311ai_1 | fall | stage3 | buf_8 | 553.6 | -5.5 | -1.0 | +1.9 | +0.3 |
| mux_select | rise | stage1 | mux2i_1 | 205.1 | +3.7 | +1.8 | -1.4 | -0.7 |
| mux_select | rise | stage2 | mux2i_1 | 200.6 | -3.5 | -1.7 | -2.2 | -1.1 |
| mux_select | rise | stage3 | inv_1 | 47.9 | +1.4 | +3.0 | +3.0 | +6.2 |
| mux_select | fall | stage1 | mux2i_1 | 526.1 | -3.9 | -0.7 | -1.5 | -0.3 |
| mux_select | fall | stage2 | mux2i_1 | 171.7 | +0.9 | +0.5 | -3.3 | -1.9 |
| mux_select | fall | stage3 | inv_1 | 45.9 | +3.5 | +7.5 | +2.4 | +5.1 |
| receivers_fanout_nand2_1 | rise | stage1 | nand2_1 | 47.4 | +1.8 | +3.7 | -0.6 | -1.4 |
| receivers_fanout_nand2_1 | rise | stage2 | nand2_1 | 65.7 | -0.2 | -0.3 | -3.3 | -5.0 |
| receivers_fanout_nand2_1 | rise | stage3 | nand2_1 | 50.4 | +1.5 | +3.1 | -2.2 | -4.4 |
| receivers_fanout_nand2_1 | fall | stage1 | nand2_1 | 69.8 | +2.1 | +3.1 | -1.2 | -1.8 |
| receivers_fanout_nand2_1 | fall | stage2 | nand2_1 | 50.1 | +1.8 | +3.5 | -1.4 | -2.7 |
| receivers_fanout_nand2_1 | fall | stage3 | nand2_1 | 66.6 | +1.4 | +2.1 | -3.0 | -4.5 |
| receivers_four_inv_1 | rise | stage1 | inv_1 | 36.3 | +2.4 | +6.5 | -0.1 | -0.2 |
| receivers_four_inv_1 | rise | stage2 | inv_1 | 93.2 | +1.2 | +1.3 | -6.3 | -6.8 |
| receivers_four_inv_1 | rise | stage3 | inv_1 | 67.3 | -2.7 | -4.0 | -4.2 | -6.2 |
| receivers_four_inv_1 | fall | stage1 | inv_1 | 81.2 | +5.2 | +6.4 | -2.0 | -2.5 |
| receivers_four_inv_1 | fall | stage2 | inv_1 | 67.3 | -3.0 | -4.4 | -4.2 | -6.3 |
| receivers_four_inv_1 | fall | stage3 | inv_1 | 99.2 | +4.5 | +4.5 | -0.3 | -0.3 |
| receivers_nand2_1 | rise | stage1 | nand2_1 | 44.5 | +1.3 | +2.9 | -0.7 | -1.6 |
| receivers_nand2_1 | rise | stage2 | nand2_1 | 43.6 | +2.4 | +5.6 | +1.8 | +4.1 |
| receivers_nand2_1 | rise | stage3 | nand2_1 | 31.2 | +1.8 | +5.9 | -0.7 | -2.1 |
| receivers_nand2_1 | fall | stage1 | nand2_1 | 72.5 | +0.3 | +0.5 | -1.1 | -1.5 |
| receivers_nand2_1 | fall | stage2 | nand2_1 | 32.9 | +2.8 | +8.4 | +1.0 | +3.2 |
| receivers_nand2_1 | fall | stage3 | nand2_1 | 40.5 | +2.5 | +6.2 | -0.2 | -0.5 |
| receivers_six_inv_1 | rise | stage1 | inv_1 | 60.7 | +2.6 | +4.3 | -0.4 | -0.6 |
| receivers_six_inv_1 | rise | stage2 | inv_1 | 135.2 | +2.8 | +2.1 | -5.0 | -3.7 |
| receivers_six_inv_1 | rise | stage3 | inv_1 | 96.9 | -4.0 | -4.1 | -5.6 | -5.8 |
| receivers_six_inv_1 | fall | stage1 | inv_1 | 128.9 | +7.2 | +5.6 | -1.7 | -1.3 |
| receivers_six_inv_1 | fall | stage2 | inv_1 | 96.8 | -4.0 | -4.1 | -5.7 | -5.9 |
| receivers_six_inv_1 | fall | stage3 | inv_1 | 142.9 | +6.9 | +4.8 | +3.8 | +2.6 |
| resistive_buf_8 | rise | stage1 | buf_8 | 286.2 | -1.4 | -0.5 | -2.0 | -0.7 |
| resistive_buf_8 | rise | stage2 | nand2_1 | 566.2 | -7.8 | -1.4 | -24.3 | -4.3 |
| resistive_buf_8 | rise | stage3 | inv_1 | 870.5 | -41.9 | -4.8 | -39.6 | -4.5 |
| resistive_buf_8 | fall | stage1 | buf_8 | 313.3 | +1.7 | +0.6 | failed |  |
| resistive_buf_8 | fall | stage2 | nand2_1 | 771.2 | -57.1 | -7.4 | failed |  |
| resistive_buf_8 | fall | stage3 | inv_1 | 523.2 | +1.8 | +0.4 | failed |  |
| resistive_inv_1 | rise | stage1 | inv_1 | 229.5 | +4.9 | +2.1 | failed |  |
| resistive_inv_1 | rise | stage2 | inv_1 | 661.0 | -36.9 | -5.6 | failed |  |
| resistive_inv_1 | rise | stage3 | inv_1 | 427.2 | -9.1 | -2.1 | failed |  |
| resistive_inv_1 | fall | stage1 | inv_1 | 439.7 | -20.7 | -4.7 | failed |  |
| resistive_inv_1 | fall | stage2 | inv_1 | 432.4 | -12.0 | -2.8 | failed |  |
| resistive_inv_1 | fall | stage3 | inv_1 | 659.2 | +4.2 | +0.6 | failed |  |
| shielded_buf_8 | rise | stage1 | buf_8 | 212.6 | -9.2 | -4.3 | -2.7 | -1.2 |
| shielded_buf_8 | rise | stage2 | nand2_1 | 70.5 | +0.7 | +1.0 | -2.8 | -3.9 |
| shielded_buf_8 | rise | stage3 | inv_1 | 81.8 | +6.3 | +7.7 | +6.9 | +8.4 |
| shielded_buf_8 | fall | stage1 | buf_8 | 229.6 | -4.6 | -2.0 | -3.7 | -1.6 |
| shielded_buf_8 | fall | stage2 | nand2_1 | 117.9 | +6.8 | +5.8 | -6.3 | -5.3 |
| shielded_buf_8 | fall | stage3 | inv_1 | 50.8 | +1.7 | +3.4 | +1.9 | +3.8 |
| slow_a2bb2o_2 | rise | stage1 | a2bb2o_2 | 331.6 | -2.4 | -0.7 | -7.0 | -2.1 |
| slow_a2bb2o_2 | rise | stage2 | inv_1 | 69.5 | +0.8 | +1.1 | -0.0 | -0.0 |
| slow_a2bb2o_2 | rise | stage3 | o311ai_1 | 86.8 | +0.1 | +0.1 | -2.5 | -2.9 |
| slow_a2bb2o_2 | fall | stage1 | a2bb2o_2 | 466.6 | -7.6 | -1.6 | -7.2 | -1.5 |
| slow_a2bb2o_2 | fall | stage2 | inv_1 | 42.8 | +0.4 | +0.9 | -0.5 | -1.2 |
| slow_a2bb2o_2 | fall | stage3 | o311ai_1 | 235.5 | +1.2 | +0.5 | -0.1 | -0.0 |
| slow_heavy_inv_1 | rise | stage1 | inv_1 | 55.6 | +2.7 | +4.9 | failed |  |
| slow_heavy_inv_1 | rise | stage2 | inv_1 | 752.4 | +18.0 | +2.4 | failed |  |
| slow_heavy_inv_1 | rise | stage3 | mux2i_1 | 144.8 | -1.8 | -1.3 | failed |  |
| slow_heavy_inv_1 | fall | stage1 | inv_1 | 252.1 | +4.9 | +2.0 | +0.7 | +0.3 |
| slow_heavy_inv_1 | fall | stage2 | inv_1 | 370.6 | +24.9 | +6.7 | +31.1 | +8.4 |
| slow_heavy_inv_1 | fall | stage3 | mux2i_1 | 265.9 | +2.5 | +0.9 | +3.9 | +1.5 |

ngspice ran 54 combinations of side states and input edges, 46543 time points.

Our engine could not time these:

- resistive_buf_8 fall: resistive_buf_8.stage3 input fall: sky130_fd_sc_hd__inv_1 A rise to Y fall at 764.4261313991677 ps has a library delay of -0.000000000010339336191652465 s at 0.0000000000000001 F, which no relative error can judge
- resistive_inv_1 rise: resistive_inv_1.stage3 input rise: sky130_fd_sc_hd__inv_1 A rise to Y fall at 653.2862033265772 ps has a library delay of -0.00000000000441286444271834 s at 0.0000000000000001 F, which no relative error can judge
- resistive_inv_1 fall: resistive_inv_1.stage2 input fall: sky130_fd_sc_hd__inv_1 A rise to Y fall at 631.4519124103106 ps has a library delay of -0.0000000000032485636327632966 s at 0.0000000000000001 F, which no relative error can judge
- slow_heavy_inv_1 rise: slow_heavy_inv_1.stage1 input rise: sky130_fd_sc_hd__inv_1 A rise to Y fall at 900 ps has a library delay of -0.00000000001835916334347322 s at 0.0000000000000001 F, which no relative error can judge

## tt_025C_1v20

| path | input | worst side states | ends | ngspice ps | dmp_ceff_elmore ps | dmp_ceff_elmore % | dmp_ceff_two_pole % | arnoldi % | ours % |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| adder | rise | stage1 B=0 CIN=1, stage2 A=0 B=1, stage3 B=1 | rise rise | 1986.1 | 2029.8 | +2.2 | +2.2 | +2.3 | -1.0 |
| adder | fall | stage1 B=0 CIN=1, stage2 A=0 B=0, stage3 B=1 | rise rise | 2774.4 | 2852.5 | +2.8 | +2.8 | +3.1 | +0.0 |
| ebufn_light | rise | stage2 TE_B=0 | rise rise | 518.4 | 523.3 | +1.0 | +1.0 | +36.8 | -1.7 |
| ebufn_light | fall | stage2 TE_B=0 | fall fall | 543.3 | 547.4 | +0.8 | +0.8 | +12.3 | -1.7 |
| fo4_inv | rise | none | fall fall | 790.3 | 774.3 | -2.0 | -2.0 | -2.0 | -2.4 |
| fo4_inv | fall | none | rise rise | 1028.0 | 1026.1 | -0.2 | -0.2 | -0.2 | -0.5 |
| heavy_o311ai_1 | rise | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | rise rise | 6810.7 | 6773.8 | -0.5 | -0.5 | -0.6 | +0.4 |
| heavy_o311ai_1 | fall | stage1 A=1, stage2 A2=0 A3=0 B1=1 C1=1 | fall fall | 2464.0 | 2495.7 | +1.3 | +1.3 | +1.5 | +1.3 |
| mux_select | rise | stage1 A1=1 S=0, stage2 A0=0 A1=1 | fall fall | 1512.0 | 1546.0 | +2.2 | +2.2 | +3.0 | +3.0 |
| mux_select | fall | stage1 A1=1 S=0, stage2 A0=1 A1=0 | fall fall | 3368.5 | 3339.4 | -0.9 | -0.9 | -1.0 | -0.6 |
| receivers_fanout_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 451.6 | 440.4 | -2.5 | -2.5 | -2.5 | -8.0 |
| receivers_fanout_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 523.0 | 532.3 | +1.8 | +1.8 | +1.8 | -4.7 |
| receivers_four_inv_1 | rise | none | fall fall | 563.8 | 524.2 | -7.0 | -7.0 | -7.0 | -8.4 |
| receivers_four_inv_1 | fall | none | rise rise | 727.2 | 722.6 | -0.6 | -0.6 | -0.6 | -3.0 |
| receivers_nand2_1 | rise | stage1 B=1, stage2 B=1, stage3 B=1 | fall fall | 326.8 | 332.7 | +1.8 | +1.8 | +1.8 | -3.4 |
| receivers_nand2_1 | fall | stage1 B=1, stage2 B=1, stage3 B=1 | rise rise | 388.6 | 401.3 | +3.3 | +3.3 | +3.3 | -1.9 |
| receivers_six_inv_1 | rise | none | fall fall | 825.9 | 768.1 | -7.0 | -7.0 | -7.0 | -6.5 |
| receivers_six_inv_1 | fall | none | rise rise | 1073.1 | 1054.6 | -1.7 | -1.7 | -1.7 | -1.7 |
| resistive_buf_8 | rise | stage2 B=1 | rise rise | 4102.0 | 3975.2 | -3.1 | -7.9 | +4.8 | -4.6 |
| resistive_buf_8 | fall | stage2 B=1 | fall fall | 4140.3 | 3969.4 | -4.1 | -5.5 | +0.3 | -3.7 |
| resistive_inv_1 | rise | none | fall fall | 3669.7 | 3549.4 | -3.3 | -5.7 | +5.4 | -2.5 |
| resistive_inv_1 | fall | none | rise rise | 4666.7 | 4772.6 | +2.3 | +1.2 | +6.7 | +1.8 |
| shielded_buf_8 | rise | stage2 B=1 | rise rise | 995.0 | 989.7 | -0.5 | -5.3 | +2.7 | -1.8 |
| shielded_buf_8 | fall | stage2 B=1 | fall fall | 1065.2 | 1039.9 | -2.4 | -8.4 | -1.8 | -7.1 |
| slow_a2bb2o_2 | rise | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | fall fall | 2234.0 | 2239.4 | +0.2 | +0.2 | +0.7 | -0.7 |
| slow_a2bb2o_2 | fall | stage1 A2_N=0 B1=0 B2=1, stage3 A2=0 A3=0 B1=1 C1=1 | rise rise | 3591.7 | 3537.7 | -1.5 | -1.5 | -1.4 | -1.2 |
| slow_heavy_inv_1 | rise | stage3 A0=0 S=1 | fall fall | 4514.3 | 4594.6 | +1.8 | +1.8 | +1.8 | +2.4 |
| slow_heavy_inv_1 | fall | stage3 A0=1 S=1 | rise rise | 3591.0 | 3777.9 | +5.2 | +5.2 | +5.2 | +6.6 |

The column ends gives the output port's edge in ngspice's worst run and in OpenSTA's path. Each stage runs from its input pin to the next stage's input pin, or to the output port, in ngspice's latest run that ends on OpenSTA's edge. Errors are signed against ngspice, in ps and in percent of the stage's delay.

| path | input | stage | cell | ngspice ps | dmp_ceff_elmore ps | % | ours ps | % |
|---|---|---|---|---:|---:|---:|---:|---:|
| adder | rise | stage1 | fa_1 | 619.8 | -2.0 | -0.3 | -2.0 | -0.3 |
| adder | rise | stage2 | fa_1 | 1144.8 | -13.7 | -1.2 | -20.4 | -1.8 |
| adder | rise | stage3 | nand2_1 | 221.5 | +59.3 | +26.8 | +2.4 | +1.1 |
| adder | fall | stage1 | fa_1 | 1227.7 | -3.7 | -0.3 | -16.1 | -1.3 |
| adder | fall | stage2 | fa_1 | 1298.1 | +49.6 | +3.8 | +10.1 | +0.8 |
| adder | fall | stage3 | nand2_1 | 248.6 | +32.3 | +13.0 | +6.6 | +2.6 |
| ebufn_light | rise | stage1 | inv_1 | 77.9 | -0.3 | -0.4 | -0.0 | -0.0 |
| ebufn_light | rise | stage2 | ebufn_2 | 303.8 | +0.2 | +0.1 | +1.9 | +0.6 |
| ebufn_light | rise | stage3 | inv_1 | 136.7 | +5.1 | +3.7 | -10.8 | -7.9 |
| ebufn_light | fall | stage1 | inv_1 | 157.8 | -1.1 | -0.7 | -0.4 | -0.2 |
| ebufn_light | fall | stage2 | ebufn_2 | 276.5 | +4.8 | +1.7 | -2.4 | -0.9 |
| ebufn_light | fall | stage3 | inv_1 | 108.9 | +0.4 | +0.4 | -6.2 | -5.7 |
| fo4_inv | rise | stage1 | inv_1 | 209.3 | -1.3 | -0.6 | -0.8 | -0.4 |
| fo4_inv | rise | stage2 | inv_1 | 312.7 | +13.2 | +4.2 | -1.1 | -0.3 |
| fo4_inv | rise | stage3 | inv_1 | 268.2 | -27.9 | -10.4 | -17.1 | -6.4 |
| fo4_inv | fall | stage1 | inv_1 | 441.5 | +8.0 | +1.8 | -2.6 | -0.6 |
| fo4_inv | fall | stage2 | inv_1 | 258.0 | -15.1 | -5.9 | -7.9 | -3.1 |
| fo4_inv | fall | stage3 | inv_1 | 328.4 | +5.2 | +1.6 | +5.0 | +1.5 |
| heavy_o311ai_1 | rise | stage1 | nand2_1 | 218.3 | -1.6 | -0.7 | -1.4 | -0.6 |
| heavy_o311ai_1 | rise | stage2 | o311ai_1 | 2741.4 | -10.6 | -0.4 | -28.6 | -1.0 |
| heavy_o311ai_1 | rise | stage3 | buf_8 | 3851.0 | -24.7 | -0.6 | +57.2 | +1.5 |
| heavy_o311ai_1 | fall | stage1 | nand2_1 | 374.2 | -3.9 | -1.0 | -1.6 | -0.4 |
| heavy_o311ai_1 | fall | stage2 | o311ai_1 | 635.5 | +14.5 | +2.3 | +10.5 | +1.7 |
| heavy_o311ai_1 | fall | stage3 | buf_8 | 1454.4 | +21.0 | +1.4 | +23.0 | +1.6 |
| mux_select | rise | stage1 | mux2i_1 | 544.1 | +14.2 | +2.6 | +10.7 | +2.0 |
| mux_select | rise | stage2 | mux2i_1 | 764.4 | +1.3 | +0.2 | -6.2 | -0.8 |
| mux_select | rise | stage3 | inv_1 | 203.6 | +18.4 | +9.0 | +40.4 | +19.8 |
| mux_select | fall | stage1 | mux2i_1 | 2009.9 | -2.2 | -0.1 | -5.8 | -0.3 |
| mux_select | fall | stage2 | mux2i_1 | 1160.1 | -50.3 | -4.3 | -39.1 | -3.4 |
| mux_select | fall | stage3 | inv_1 | 198.5 | +23.5 | +11.8 | +26.4 | +13.3 |
| receivers_fanout_nand2_1 | rise | stage1 | nand2_1 | 95.4 | +0.9 | +0.9 | -0.6 | -0.7 |
| receivers_fanout_nand2_1 | rise | stage2 | nand2_1 | 192.6 | -7.3 | -3.8 | -15.2 | -7.9 |
| receivers_fanout_nand2_1 | rise | stage3 | nand2_1 | 163.5 | -4.8 | -2.9 | -20.4 | -12.5 |
| receivers_fanout_nand2_1 | fall | stage1 | nand2_1 | 164.7 | +5.0 | +3.0 | +0.8 | +0.5 |
| receivers_fanout_nand2_1 | fall | stage2 | nand2_1 | 161.9 | -3.1 | -1.9 | -18.7 | -11.6 |
| receivers_fanout_nand2_1 | fall | stage3 | nand2_1 | 196.4 | +7.5 | +3.8 | -6.6 | -3.4 |
| receivers_four_inv_1 | rise | stage1 | inv_1 | 63.0 | +1.2 | +1.9 | +0.0 | +0.0 |
| receivers_four_inv_1 | rise | stage2 | inv_1 | 257.1 | -0.7 | -0.3 | -15.6 | -6.1 |
| receivers_four_inv_1 | rise | stage3 | inv_1 | 243.7 | -40.1 | -16.4 | -31.5 | -12.9 |
| receivers_four_inv_1 | fall | stage1 | inv_1 | 208.5 | +15.7 | +7.5 | +2.9 | +1.4 |
| receivers_four_inv_1 | fall | stage2 | inv_1 | 243.5 | -39.9 | -16.4 | -31.5 | -12.9 |
| receivers_four_inv_1 | fall | stage3 | inv_1 | 275.1 | +19.7 | +7.1 | +6.6 | +2.4 |
| receivers_nand2_1 | rise | stage1 | nand2_1 | 103.0 | +0.0 | +0.0 | -0.7 | -0.7 |
| receivers_nand2_1 | rise | stage2 | nand2_1 | 126.4 | +0.7 | +0.5 | -1.7 | -1.3 |
| receivers_nand2_1 | rise | stage3 | nand2_1 | 97.4 | +5.2 | +5.4 | -8.9 | -9.1 |
| receivers_nand2_1 | fall | stage1 | nand2_1 | 169.2 | -0.0 | -0.0 | -0.7 | -0.4 |
| receivers_nand2_1 | fall | stage2 | nand2_1 | 95.3 | +7.4 | +7.7 | -3.5 | -3.7 |
| receivers_nand2_1 | fall | stage3 | nand2_1 | 124.1 | +5.4 | +4.4 | -3.2 | -2.6 |
| receivers_six_inv_1 | rise | stage1 | inv_1 | 105.7 | +0.7 | +0.7 | -0.6 | -0.6 |
| receivers_six_inv_1 | rise | stage2 | inv_1 | 374.5 | -7.9 | -2.1 | -27.2 | -7.3 |
| receivers_six_inv_1 | rise | stage3 | inv_1 | 345.6 | -50.5 | -14.6 | -25.5 | -7.4 |
| receivers_six_inv_1 | fall | stage1 | inv_1 | 321.3 | +14.4 | +4.5 | -1.9 | -0.6 |
| receivers_six_inv_1 | fall | stage2 | inv_1 | 345.3 | -50.2 | -14.5 | -24.2 | -7.0 |
| receivers_six_inv_1 | fall | stage3 | inv_1 | 406.6 | +17.2 | +4.2 | +7.6 | +1.9 |
| resistive_buf_8 | rise | stage1 | buf_8 | 467.6 | -4.1 | -0.9 | -7.9 | -1.7 |
| resistive_buf_8 | rise | stage2 | nand2_1 | 1183.2 | -69.0 | -5.8 | -85.8 | -7.3 |
| resistive_buf_8 | rise | stage3 | inv_1 | 2451.1 | -53.7 | -2.2 | -93.0 | -3.8 |
| resistive_buf_8 | fall | stage1 | buf_8 | 540.8 | +0.1 | +0.0 | -9.8 | -1.8 |
| resistive_buf_8 | fall | stage2 | nand2_1 | 1957.8 | -145.7 | -7.4 | -150.1 | -7.7 |
| resistive_buf_8 | fall | stage3 | inv_1 | 1641.6 | -25.4 | -1.5 | +5.8 | +0.4 |
| resistive_inv_1 | rise | stage1 | inv_1 | 399.8 | -17.3 | -4.3 | -0.5 | -0.1 |
| resistive_inv_1 | rise | stage2 | inv_1 | 1845.6 | -86.7 | -4.7 | -98.9 | -5.4 |
| resistive_inv_1 | rise | stage3 | inv_1 | 1424.3 | -16.3 | -1.1 | +7.9 | +0.6 |
| resistive_inv_1 | fall | stage1 | inv_1 | 1324.8 | -9.0 | -0.7 | -1.8 | -0.1 |
| resistive_inv_1 | fall | stage2 | inv_1 | 1438.1 | -16.8 | -1.2 | +10.6 | +0.7 |
| resistive_inv_1 | fall | stage3 | inv_1 | 1903.9 | +131.7 | +6.9 | +73.8 | +3.9 |
| shielded_buf_8 | rise | stage1 | buf_8 | 502.3 | -17.1 | -3.4 | -9.7 | -1.9 |
| shielded_buf_8 | rise | stage2 | nand2_1 | 230.7 | +0.3 | +0.1 | -12.8 | -5.6 |
| shielded_buf_8 | rise | stage3 | inv_1 | 262.0 | +11.6 | +4.4 | +4.7 | +1.8 |
| shielded_buf_8 | fall | stage1 | buf_8 | 604.9 | -13.1 | -2.2 | -20.0 | -3.3 |
| shielded_buf_8 | fall | stage2 | nand2_1 | 309.8 | -11.0 | -3.6 | -47.2 | -15.2 |
| shielded_buf_8 | fall | stage3 | inv_1 | 150.5 | -1.3 | -0.8 | -8.5 | -5.6 |
| slow_a2bb2o_2 | rise | stage1 | a2bb2o_2 | 1753.9 | -11.8 | -0.7 | -22.0 | -1.3 |
| slow_a2bb2o_2 | rise | stage2 | inv_1 | 236.1 | +13.2 | +5.6 | +11.1 | +4.7 |
| slow_a2bb2o_2 | rise | stage3 | o311ai_1 | 244.0 | +3.9 | +1.6 | -4.0 | -1.6 |
| slow_a2bb2o_2 | fall | stage1 | a2bb2o_2 | 2461.0 | -51.6 | -2.1 | -21.0 | -0.9 |
| slow_a2bb2o_2 | fall | stage2 | inv_1 | 206.1 | -4.6 | -2.2 | -11.0 | -5.3 |
| slow_a2bb2o_2 | fall | stage3 | o311ai_1 | 924.6 | +2.2 | +0.2 | -9.5 | -1.0 |
| slow_heavy_inv_1 | rise | stage1 | inv_1 | 761.2 | -11.2 | -1.5 | -2.9 | -0.4 |
| slow_heavy_inv_1 | rise | stage2 | inv_1 | 2615.4 | +136.9 | +5.2 | +146.6 | +5.6 |
| slow_heavy_inv_1 | rise | stage3 | mux2i_1 | 1137.7 | -45.5 | -4.0 | -36.4 | -3.2 |
| slow_heavy_inv_1 | fall | stage1 | inv_1 | 1706.5 | -22.3 | -1.3 | -8.4 | -0.5 |
| slow_heavy_inv_1 | fall | stage2 | inv_1 | 928.5 | +158.8 | +17.1 | +186.7 | +20.1 |
| slow_heavy_inv_1 | fall | stage3 | mux2i_1 | 955.9 | +50.5 | +5.3 | +57.9 | +6.1 |

ngspice ran 54 combinations of side states and input edges, 75424 time points.

