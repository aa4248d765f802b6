# Arc errors per class

`uptic report --signoff build/signoff/uptic --lib build/lib --out reports` wrote this from the report of signoff 1.6c on uptic, whose verdict was OPEN. It read these Liberty files, which are the ones signoff judged.

| corner | Liberty | SHA-256 |
|---|---|---|
| tt_025C_1v80 | build/lib/tt_025C_1v80/uptic__tt_025C_1v80.lib | `d1a7a77987a55517d15606a10bb19d81fd4ab902ecbcec80f4a3df6d1b19aaa9` |
| tt_025C_1v20 | build/lib/tt_025C_1v20/uptic__tt_025C_1v20.lib | `e7a06f9819e0c5a54a9c43a7fa55ac443420e544fb3cacb48c47c26e179d58bd` |

We give two errors in percent, each 100 (ours - reference) / |reference|, so that a positive error means our table gives the longer time.

- Against ngspice, per delay and slew item of signoff's arcs check: our table at the item's point (`table_ps`) against the greatest value that ngspice gave there over the side states signoff ran (the last of `ngspice_ps`, whose first is the least). Our tables hold the worst side state, and signoff requires a delay to be that of the slowest one.
- Against the kit, per row of signoff's reference table: our table entry (`own_ps`) against the kit's entry at the same index (`kit_ps`).

A class is the timing type and sense of our Liberty's timing group, delay or transition, and the output edge. The worst error is the one furthest from zero. Each bin holds its lower edge and is named by it, and the first and last bins are open.

| comparison | from (%) | to (%) | bin width (%) |
|---|---|---|---|
| against ngspice | -10 | 10 | 1 |
| against the kit | -50 | 50 | 5 |

## tt_025C_1v80 against ngspice

![Errors at tt_025C_1v80 against ngspice](arcs.tt_025C_1v80.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-10 | -10 | -9 | -8 | -7 | -6 | -5 | -4 | -3 | -2 | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | ≥10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 32 | -0.13 | -1.96 | `sky130_fd_sc_hd__o311ai_1/tt_025C_1v80/delay/B1-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 22 | 5 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.18 | -1.45 | `sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 21 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.11 | 2.41 | `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A0-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 21 | 3 | 4 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.28 | -2.18 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/slew/A-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 25 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.23 | -23.13 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 16 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.26 | -5.61 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/fall/between` | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 1 | 5 | 12 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.28 | -46.74 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 4 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.25 | -24.20 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/fall` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 11 | 3 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -13.36 | -16.31 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -4.10 | -6.72 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/fall` | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -16.66 | -21.04 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -20.88 | -39.06 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/fall` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 210 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v20 against ngspice

![Errors at tt_025C_1v20 against ngspice](arcs.tt_025C_1v20.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-10 | -10 | -9 | -8 | -7 | -6 | -5 | -4 | -3 | -2 | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | ≥10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 32 | -0.10 | 2.73 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/delay/A-SUM~neg/rise` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 22 | 8 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.25 | -1.84 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/delay/B-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 21 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.17 | 1.42 | `sky130_fd_sc_hd__inv_1/tt_025C_1v20/slew/A-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 | 6 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.30 | -2.32 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/slew/B-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 26 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.29 | -20.97 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 2 | 16 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.08 | -5.27 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/fall/between` | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 15 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.30 | -37.75 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 15 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.50 | -17.55 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/fall/between` | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 4 | 14 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -8.94 | -9.37 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/rise` | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -8.77 | -9.24 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/fall` | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -17.84 | -25.43 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/rise/between` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -43.51 | -47.45 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/fall` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 211 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v80 against the kit

![Errors at tt_025C_1v80 against the kit](kit.tt_025C_1v80.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | ≥50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 735 | 1.20 | 35.51 | `sky130_fd_sc_hd__inv_1 A-Y cell_rise 10 3` | 0 | 0 | 0 | 0 | 3 | 13 | 21 | 58 | 48 | 72 | 114 | 132 | 55 | 95 | 73 | 23 | 20 | 6 | 2 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 1167 | -8.71 | -219.92 | `sky130_fd_sc_hd__inv_1 A-Y cell_fall 13 2` | 34 | 0 | 11 | 9 | 16 | 78 | 78 | 151 | 151 | 241 | 224 | 160 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 735 | 2.45 | -31.78 | `sky130_fd_sc_hd__o311ai_1 B1-Y rise_transition 2 2` | 0 | 0 | 0 | 0 | 2 | 12 | 24 | 33 | 30 | 72 | 137 | 167 | 110 | 41 | 70 | 8 | 29 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 1167 | -5.62 | -31.93 | `sky130_fd_sc_hd__o311ai_1 A2-Y fall_transition 2 2` | 0 | 0 | 0 | 0 | 2 | 30 | 34 | 84 | 153 | 316 | 259 | 220 | 61 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 390 | -13.88 | -51.74 | `sky130_fd_sc_hd__mux2i_1 S-Y cell_rise 8 2` | 1 | 0 | 3 | 2 | 12 | 29 | 45 | 78 | 96 | 44 | 29 | 35 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 349 | -15.34 | -37.24 | `sky130_fd_sc_hd__fa_1 A-COUT cell_fall 2 2` | 0 | 0 | 0 | 2 | 8 | 30 | 49 | 93 | 71 | 70 | 22 | 1 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 390 | -8.79 | -49.32 | `sky130_fd_sc_hd__ebufn_2 A-Z rise_transition 2 0` | 0 | 4 | 3 | 4 | 10 | 17 | 27 | 85 | 39 | 25 | 47 | 30 | 76 | 23 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 349 | -14.71 | -32.30 | `sky130_fd_sc_hd__ebufn_2 A-Z fall_transition 4 0` | 0 | 0 | 0 | 0 | 7 | 31 | 54 | 75 | 77 | 88 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 72 | -16.31 | -40.94 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise 2 0` | 0 | 0 | 1 | 1 | 5 | 10 | 10 | 12 | 16 | 12 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 40 | -12.92 | -32.15 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_fall 2 0` | 0 | 0 | 0 | 0 | 1 | 2 | 3 | 9 | 15 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 72 | -12.78 | -49.69 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z rise_transition 2 0` | 0 | 2 | 1 | 3 | 3 | 4 | 7 | 10 | 27 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 40 | -14.91 | -40.72 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z fall_transition 2 0` | 0 | 0 | 2 | 1 | 1 | 4 | 5 | 6 | 13 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The median of |error| over all 5506 rows is 9.35%.
Signoff's figure kit_median_error_tt_025C_1v80_plain_pct is 9.35%.

## Signoff's notes

On its arcs check:

- entry types that are not simulated: three_state_disable
- the device models here are libs.tech/combined; those in libs.tech/ngspice can give delays 15% apart
- compared only roughly, so a tighter bound is the project's to prove: capacitance

On its reference check:

- corner tt_025C_1v20 was not compared: the kit ships none of its cells at tt, 1.2 V, 25 C
