# Arc errors per class

`uptic report --signoff build/signoff/uptic --lib build/lib --out reports` wrote this from the report of signoff 1.6c on uptic, whose verdict was OPEN. It read these Liberty files, which are the ones signoff judged.

| corner | Liberty | SHA-256 |
|---|---|---|
| tt_025C_1v80 | build/lib/tt_025C_1v80/uptic__tt_025C_1v80.lib | `85900f7ec59614acc12000e8b297a666d27fd78d4db78bfe296d8914552980c3` |
| tt_025C_1v20 | build/lib/tt_025C_1v20/uptic__tt_025C_1v20.lib | `45bb942723aff3321e045b157d01aabfcd5dda82765d716772e162d4ff8e11cb` |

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
| combinational | negative_unate | delay | rise | 32 | -0.06 | -2.77 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/B-SUM~neg/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 23 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.06 | -2.01 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 5 | 21 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.17 | 2.22 | `sky130_fd_sc_hd__fa_1/tt_025C_1v80/slew/B-SUM~neg/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 21 | 5 | 3 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.16 | -2.56 | `sky130_fd_sc_hd__a2bb2o_2/tt_025C_1v80/slew/A2_N-X/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 22 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.11 | -22.46 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 3 | 15 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.12 | -6.03 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/fall/between` | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 4 | 12 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.23 | -46.66 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/rise` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.34 | -22.54 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/A-Z/fall` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 14 | 3 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -13.75 | -15.59 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/rise/between` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -4.35 | -7.23 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/fall` | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -18.00 | -18.64 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/rise/between` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -20.23 | -37.63 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/fall` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 210 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v20 against ngspice

![Errors at tt_025C_1v20 against ngspice](arcs.tt_025C_1v20.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-10 | -10 | -9 | -8 | -7 | -6 | -5 | -4 | -3 | -2 | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | ≥10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 32 | -0.09 | 2.90 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/delay/A-SUM~neg/rise` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 19 | 6 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 32 | -0.17 | -2.22 | `sky130_fd_sc_hd__fa_1/tt_025C_1v20/delay/A-SUM~neg/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 6 | 20 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 32 | -0.26 | -1.91 | `sky130_fd_sc_hd__nand2_1/tt_025C_1v20/slew/B-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 25 | 3 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 32 | -0.27 | 2.83 | `sky130_fd_sc_hd__inv_1/tt_025C_1v20/slew/A-Y/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 4 | 23 | 2 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 22 | -0.16 | -19.79 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 4 | 14 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 22 | -0.25 | -4.93 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/A-Z/fall/between` | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 4 | 13 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 22 | -0.29 | -37.83 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/rise` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 16 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 22 | -0.58 | -17.58 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/A-Z/fall/between` | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 5 | 12 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 2 | -9.91 | -10.46 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/rise/between` | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 2 | -8.28 | -8.64 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/delay/TE_B-Z~neg/fall` | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 2 | -12.00 | -13.65 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/rise/between` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 2 | -43.52 | -47.42 | `sky130_fd_sc_hd__ebufn_2/tt_025C_1v20/slew/TE_B-Z~neg/fall` | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Signoff passed 212 of these 224 items.
The 21 capacitance items of this corner are not times and are left out.

## tt_025C_1v80 against the kit

![Errors at tt_025C_1v80 against the kit](kit.tt_025C_1v80.svg)

| timing | sense | table | edge | items | median (%) | worst (%) | worst item | <-50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | ≥50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational | negative_unate | delay | rise | 614 | 4.05 | 34.29 | `sky130_fd_sc_hd__inv_1 A-Y cell_rise 9 11` | 0 | 0 | 0 | 0 | 2 | 8 | 16 | 40 | 50 | 52 | 66 | 86 | 84 | 52 | 48 | 56 | 36 | 18 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | delay | fall | 975 | -7.81 | -159.86 | `sky130_fd_sc_hd__inv_1 A-Y cell_fall 12 2` | 20 | 5 | 3 | 13 | 17 | 61 | 78 | 116 | 113 | 148 | 166 | 152 | 68 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | rise | 614 | 6.85 | 34.53 | `sky130_fd_sc_hd__inv_1 A-Y rise_transition 10 11` | 0 | 0 | 0 | 0 | 1 | 7 | 16 | 23 | 14 | 22 | 81 | 96 | 115 | 66 | 82 | 45 | 36 | 10 | 0 | 0 | 0 | 0 |
| combinational | negative_unate | transition | fall | 975 | -5.03 | -32.20 | `sky130_fd_sc_hd__o311ai_1 A2-Y fall_transition 2 2` | 0 | 0 | 0 | 0 | 2 | 30 | 57 | 113 | 108 | 178 | 152 | 170 | 141 | 24 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | rise | 381 | -14.01 | -46.99 | `sky130_fd_sc_hd__mux2i_1 S-Y cell_rise 7 2` | 0 | 1 | 1 | 4 | 10 | 25 | 48 | 68 | 103 | 38 | 31 | 31 | 21 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | delay | fall | 372 | -12.26 | -36.50 | `sky130_fd_sc_hd__fa_1 A-COUT cell_fall 2 2` | 0 | 0 | 0 | 1 | 7 | 23 | 31 | 63 | 111 | 94 | 40 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | rise | 381 | -9.87 | -49.29 | `sky130_fd_sc_hd__ebufn_2 A-Z rise_transition 2 0` | 0 | 3 | 3 | 5 | 11 | 16 | 52 | 62 | 37 | 22 | 45 | 27 | 76 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| combinational | positive_unate | transition | fall | 372 | -11.58 | -32.12 | `sky130_fd_sc_hd__fa_1 B-COUT fall_transition 2 2` | 0 | 0 | 0 | 0 | 7 | 23 | 39 | 60 | 87 | 112 | 37 | 6 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | rise | 70 | -13.93 | -37.59 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise 2 0` | 0 | 0 | 0 | 1 | 7 | 5 | 7 | 10 | 16 | 13 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | delay | fall | 40 | -13.29 | -27.73 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_fall 2 0` | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 11 | 22 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | rise | 70 | -10.23 | -47.62 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z rise_transition 2 0` | 0 | 1 | 0 | 2 | 0 | 3 | 5 | 9 | 17 | 17 | 14 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_enable | negative_unate | transition | fall | 40 | -13.74 | -40.65 | `sky130_fd_sc_hd__ebufn_2 TE_B-Z fall_transition 2 0` | 0 | 0 | 1 | 1 | 1 | 2 | 5 | 7 | 15 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The median of |error| over all 4904 rows is 10.12%.
Signoff's figure kit_median_error_tt_025C_1v80_plain_pct is 10.12%.

## Signoff's notes

On its arcs check:

- entry types that are not simulated: three_state_disable
- the device models here are libs.tech/combined; those in libs.tech/ngspice can give delays 15% apart
- compared only roughly, so a tighter bound is the project's to prove: capacitance

On its reference check:

- corner tt_025C_1v20 was not compared: the kit ships none of its cells at tt, 1.2 V, 25 C
