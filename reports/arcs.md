# Arc errors per class

`uptic report --signoff build/signoff/uptic --lib build/lib --out reports` wrote this from the report of signoff 1.6c on uptic, whose verdict was OPEN. It read these Liberty files, which are the ones signoff judged.

| corner | Liberty | SHA-256 |
|---|---|---|
| tt_025C_1v80 | build/lib/tt_025C_1v80/uptic__tt_025C_1v80.lib | `fe75c909e42900bf3437e315a04c5ba4d3f1d44c47d20eca0e899476fc90f71e` |
| tt_025C_1v20 | build/lib/tt_025C_1v20/uptic__tt_025C_1v20.lib | `ebd16f1aac617d0af2c469808fe5a9e09c5d281bdc7a8eda797504473dce4572` |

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
| combinational | negative_unate | delay | rise | 32 | -0.13 | -2.25 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/B-SUM~neg/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 23 | 4 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.12 | 4.40 | `sky130_fd_sc_hd__o311ai_1/tt_025C_1v80/delay/B1-Y/fall` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 4 | 20 | 6 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.17 | 2.05 | `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A0-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 21 | 5 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.30 | 3.32 | `sky130_fd_sc_hd__o311ai_1/tt_025C_1v80/slew/B1-Y/fall` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 26 | 2 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.18 | -19.40 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise` | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 17 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.25 | -2.41 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-SUM~pos/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 3 | 14 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.19 | -37.74 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 13 | 6 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.42 | -2.67 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 16 | 1 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -7.56 | -12.40 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -3.10 | -5.15 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/fall` | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -9.35 | -15.57 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -17.95 | -31.29 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/fall` | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 216 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v20 against ngspice

![Errors at tt_025C_1v20 against ngspice](arcs.tt_025C_1v20.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-10 | -10 | -9 | -8 | -7 | -6 | -5 | -4 | -3 | -2 | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | ≥10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 32 | -0.02 | 2.89 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/delay/B-SUM~neg/rise` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 18 | 12 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.18 | -1.64 | `sky130_fd_sc_hd__o311ai_1/tt_025C_1v20/delay/A1-Y/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 20 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.19 | -0.89 | `sky130_fd_sc_hd__o311ai_1/tt_025C_1v20/slew/C1-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 28 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.28 | -2.19 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/slew/B-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 25 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.26 | -19.98 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 18 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.06 | -4.58 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 13 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.22 | -38.12 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 15 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.24 | -12.74 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/fall/between` | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 3 | 13 | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -10.20 | -12.07 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/rise` | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -7.48 | -7.96 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/fall` | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -19.33 | -25.13 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/rise/between` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -37.85 | -42.42 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/fall` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 211 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v80 against the kit

![Errors at tt_025C_1v80 against the kit](kit.tt_025C_1v80.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | ≥50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 991 | -2.68 | 35.29 | `sky130_fd_sc_hd__inv_1 A-Y cell_rise 10 2` | 0 | 0 | 0 | 1 | 11 | 44 | 66 | 109 | 104 | 102 | 131 | 121 | 60 | 102 | 79 | 27 | 25 | 8 | 1 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 1341 | -12.20 | -298.11 | `sky130_fd_sc_hd__inv_1 A-Y cell_fall 13 0` | 47 | 9 | 11 | 17 | 36 | 127 | 130 | 203 | 171 | 236 | 202 | 136 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 991 | 0.64 | -36.69 | `sky130_fd_sc_hd__o311ai_1 B1-Y rise_transition 1 0` | 0 | 0 | 0 | 10 | 25 | 49 | 49 | 43 | 98 | 96 | 118 | 178 | 148 | 51 | 83 | 11 | 32 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 1341 | -7.17 | -41.05 | `sky130_fd_sc_hd__inv_1 A-Y fall_transition 1 0` | 0 | 0 | 1 | 6 | 49 | 39 | 59 | 146 | 181 | 354 | 251 | 188 | 51 | 11 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 618 | -15.24 | -54.85 | `sky130_fd_sc_hd__mux2i_1 S-Y cell_rise 7 0` | 2 | 1 | 3 | 6 | 22 | 58 | 91 | 133 | 129 | 43 | 59 | 51 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 549 | -16.51 | -40.01 | `sky130_fd_sc_hd__fa_1 A-COUT cell_fall 1 0` | 0 | 0 | 1 | 6 | 22 | 59 | 89 | 152 | 99 | 91 | 23 | 2 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 618 | -12.15 | -45.03 | `sky130_fd_sc_hd__ebufn_2 A-Z rise_transition 1 0` | 0 | 2 | 4 | 15 | 23 | 45 | 70 | 84 | 86 | 29 | 57 | 42 | 136 | 25 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 549 | -16.64 | -35.56 | `sky130_fd_sc_hd__fa_1 B-COUT fall_transition 1 0` | 0 | 0 | 0 | 4 | 43 | 63 | 74 | 126 | 116 | 101 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 72 | -14.57 | -42.08 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise 1 0` | 0 | 0 | 1 | 2 | 3 | 6 | 11 | 11 | 20 | 13 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 48 | -12.75 | -33.37 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_fall 1 0` | 0 | 0 | 0 | 0 | 1 | 3 | 5 | 8 | 17 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 72 | -13.47 | -45.40 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z rise_transition 1 0` | 0 | 2 | 0 | 2 | 3 | 5 | 8 | 8 | 27 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 48 | -14.99 | -36.51 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z fall_transition 1 0` | 0 | 0 | 0 | 3 | 1 | 4 | 6 | 10 | 11 | 13 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The median of |error| over all 7238 rows is 11.87%.
Signoff's figure kit_median_error_tt_025C_1v80_plain_pct is 11.87%.

## Signoff's notes

On its arcs check:

- entry types that are not simulated: three_state_disable
- the device models here are libs.tech/combined; those in libs.tech/ngspice can give delays 15% apart
- compared only roughly, so a tighter bound is the project's to prove: capacitance

On its reference check:

- corner tt_025C_1v20 was not compared: the kit ships none of its cells at tt, 1.2 V, 25 C
