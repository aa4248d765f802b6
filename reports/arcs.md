# Arc errors per class

`uptic report --signoff build/signoff/uptic --lib build/lib --out reports` wrote this from the report of signoff 1.6c on uptic, whose verdict was OPEN. It read these Liberty files, which are the ones signoff judged.

| corner | Liberty | SHA-256 |
|---|---|---|
| tt_025C_1v80 | build/lib/tt_025C_1v80/uptic__tt_025C_1v80.lib | `ba1c6985cbbb722bdd1e521297a73f79042320eeb4cb39e896a20af6616d65f1` |
| tt_025C_1v20 | build/lib/tt_025C_1v20/uptic__tt_025C_1v20.lib | `256fa6b9de2ff8de8a4fa7faa743162518e701f331ddfc09fbe39339fa318f05` |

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
| combinational | negative_unate | delay | rise | 32 | -0.13 | -2.24 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/B-SUM~neg/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 4 | 22 | 1 | 3 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.19 | -2.12 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 17 | 9 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.10 | 2.00 | `sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A0-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 24 | 4 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.26 | -3.09 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/slew/CIN-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 5 | 20 | 3 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.18 | -18.29 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise` | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 3 | 16 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.23 | -5.18 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/fall/between` | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 1 | 4 | 14 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.19 | -34.23 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 5 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.32 | -22.22 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/fall` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 11 | 4 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -10.44 | -10.57 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/rise/between` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -3.65 | -5.95 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/fall` | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -15.02 | -16.64 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/rise/between` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -19.16 | -35.56 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/fall` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 210 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v20 against ngspice

![Errors at tt_025C_1v20 against ngspice](arcs.tt_025C_1v20.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-10 | -10 | -9 | -8 | -7 | -6 | -5 | -4 | -3 | -2 | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | ≥10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 32 | -0.02 | 3.25 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/delay/B-SUM~neg/rise` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 7 | 3 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.31 | -1.61 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/delay/A-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 18 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.14 | 0.95 | `sky130_fd_sc_hd__inv_1/tt_025C_1v20/slew/A-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 24 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.33 | -2.03 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/slew/B-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 5 | 22 | 3 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.37 | -18.84 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 17 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.13 | -4.17 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 14 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.18 | -34.56 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 14 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.44 | -9.99 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/fall/between` | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 3 | 14 | 1 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -8.40 | -9.03 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/rise` | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -7.39 | -7.97 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/fall` | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -16.47 | -23.18 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/rise/between` | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -37.04 | -42.37 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/fall` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 213 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v80 against the kit

![Errors at tt_025C_1v80 against the kit](kit.tt_025C_1v80.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | ≥50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 900 | -2.70 | -35.30 | `sky130_fd_sc_hd__o311ai_1 C1-Y cell_rise 1 0` | 0 | 0 | 0 | 1 | 9 | 41 | 51 | 98 | 91 | 95 | 127 | 119 | 65 | 77 | 72 | 22 | 23 | 7 | 2 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 1353 | -11.09 | -298.26 | `sky130_fd_sc_hd__inv_1 A-Y cell_fall 14 0` | 45 | 8 | 9 | 16 | 35 | 110 | 123 | 195 | 171 | 243 | 222 | 157 | 19 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 900 | -0.24 | -36.71 | `sky130_fd_sc_hd__o311ai_1 B1-Y rise_transition 1 0` | 0 | 0 | 0 | 10 | 23 | 42 | 39 | 42 | 69 | 123 | 107 | 168 | 120 | 52 | 65 | 13 | 27 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 1353 | -6.44 | -40.97 | `sky130_fd_sc_hd__inv_1 A-Y fall_transition 1 0` | 0 | 0 | 1 | 5 | 36 | 43 | 43 | 136 | 184 | 316 | 292 | 224 | 56 | 12 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 537 | -15.41 | -54.88 | `sky130_fd_sc_hd__mux2i_1 S-Y cell_rise 7 0` | 2 | 1 | 2 | 6 | 17 | 53 | 77 | 125 | 101 | 38 | 47 | 51 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 472 | -16.19 | -40.02 | `sky130_fd_sc_hd__fa_1 A-COUT cell_fall 1 0` | 0 | 0 | 1 | 5 | 18 | 49 | 70 | 129 | 93 | 79 | 22 | 2 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 537 | -11.18 | -45.06 | `sky130_fd_sc_hd__ebufn_2 A-Z rise_transition 1 0` | 0 | 2 | 4 | 15 | 21 | 40 | 58 | 77 | 69 | 41 | 18 | 82 | 84 | 26 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 472 | -15.85 | -35.56 | `sky130_fd_sc_hd__fa_1 B-COUT fall_transition 1 0` | 0 | 0 | 0 | 3 | 39 | 43 | 62 | 103 | 97 | 107 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 63 | -13.70 | -42.09 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise 1 0` | 0 | 0 | 1 | 1 | 3 | 5 | 9 | 7 | 17 | 14 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 45 | -12.90 | -33.38 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_fall 1 0` | 0 | 0 | 0 | 0 | 1 | 3 | 4 | 8 | 18 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 63 | -12.45 | -45.44 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z rise_transition 1 0` | 0 | 2 | 0 | 1 | 3 | 4 | 5 | 8 | 25 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 45 | -14.45 | -36.51 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z fall_transition 1 0` | 0 | 0 | 0 | 3 | 2 | 4 | 4 | 7 | 16 | 9 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The median of |error| over all 6740 rows is 11.07%.
Signoff's figure kit_median_error_tt_025C_1v80_plain_pct is 11.07%.

## Signoff's notes

On its arcs check:

- entry types that are not simulated: three_state_disable
- the device models here are libs.tech/combined; those in libs.tech/ngspice can give delays 15% apart
- compared only roughly, so a tighter bound is the project's to prove: capacitance

On its reference check:

- corner tt_025C_1v20 was not compared: the kit ships none of its cells at tt, 1.2 V, 25 C
