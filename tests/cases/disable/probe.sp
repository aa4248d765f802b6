* Probe method for the test Liberty of the disable bench: ebufn_2 at 1.8 V and 1.2 V, tt, 25 C
* Each case holds Z at VDD/2 with a 0 V source, and its disable time runs from the TE_B 50% crossing
* until the current into that source has last fallen to half its value before the edge. TE_B rises
* along the driver waveform from 100 ps, its 20% to 80% time the case's input transition.
* Run from a folder that links the kit's libs.tech/combined/sky130.lib.spice and
* libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice under those names: ngspice -b probe.sp
* It prints delay_S_P_E in seconds: S the supply (18, 12), P the index_1 position, E rise (A low) or fall (A high).
.lib "sky130.lib.spice" tt
.include "sky130_fd_sc_hd.spice"
.temp 25
.option method=gear reltol=1e-4 klu

* SUPPLIES
vsupply18 supply18 0 1.8
vhalf18 half18 0 0.9
vsupply12 supply12 0 1.2
vhalf12 half12 0 0.6

* CASES AT 1.8 V
* input transition 0.008 ns, A=0
va_18_0_rise a_18_0_rise 0 0.0
vte_18_0_rise te_18_0_rise 0 pwl(0 0 1e-10 0 1.013261e-10 0.09 1.026484e-10 0.18 1.045306e-10 0.36 1.058939e-10 0.54 1.070289e-10 0.72 1.080512e-10 0.9 1.091585e-10 1.08 1.108719e-10 1.26 1.125306e-10 1.44 1.147598e-10 1.62 1.175094e-10 1.71 1.218215e-10 1.8)
x_18_0_rise a_18_0_rise te_18_0_rise 0 0 supply18 supply18 z_18_0_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_0_rise z_18_0_rise half18 0
* input transition 0.008 ns, A=1
va_18_0_fall a_18_0_fall 0 1.8
vte_18_0_fall te_18_0_fall 0 pwl(0 0 1e-10 0 1.013261e-10 0.09 1.026484e-10 0.18 1.045306e-10 0.36 1.058939e-10 0.54 1.070289e-10 0.72 1.080512e-10 0.9 1.091585e-10 1.08 1.108719e-10 1.26 1.125306e-10 1.44 1.147598e-10 1.62 1.175094e-10 1.71 1.218215e-10 1.8)
x_18_0_fall a_18_0_fall te_18_0_fall 0 0 supply18 supply18 z_18_0_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_0_fall z_18_0_fall half18 0
* input transition 0.0191392 ns, A=0
va_18_1_rise a_18_1_rise 0 0.0
vte_18_1_rise te_18_1_rise 0 pwl(0 0 1e-10 0 1.031725e-10 0.09 1.06336e-10 0.18 1.108391e-10 0.36 1.141006e-10 0.54 1.168159e-10 0.72 1.192617e-10 0.9 1.219107e-10 1.08 1.2601e-10 1.26 1.299783e-10 1.44 1.353114e-10 1.62 1.418896e-10 1.71 1.522058e-10 1.8)
x_18_1_rise a_18_1_rise te_18_1_rise 0 0 supply18 supply18 z_18_1_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_1_rise z_18_1_rise half18 0
* input transition 0.0191392 ns, A=1
va_18_1_fall a_18_1_fall 0 1.8
vte_18_1_fall te_18_1_fall 0 pwl(0 0 1e-10 0 1.031725e-10 0.09 1.06336e-10 0.18 1.108391e-10 0.36 1.141006e-10 0.54 1.168159e-10 0.72 1.192617e-10 0.9 1.219107e-10 1.08 1.2601e-10 1.26 1.299783e-10 1.44 1.353114e-10 1.62 1.418896e-10 1.71 1.522058e-10 1.8)
x_18_1_fall a_18_1_fall te_18_1_fall 0 0 supply18 supply18 z_18_1_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_1_fall z_18_1_fall half18 0
* input transition 0.0457886 ns, A=0
va_18_2_rise a_18_2_rise 0 0.0
vte_18_2_rise te_18_2_rise 0 pwl(0 0 1e-10 0 1.075899e-10 0.09 1.151583e-10 0.18 1.259315e-10 0.36 1.337343e-10 0.54 1.402303e-10 0.72 1.460816e-10 0.9 1.524192e-10 1.08 1.622262e-10 1.26 1.717201e-10 1.44 1.844791e-10 1.62 2.002166e-10 1.71 2.248971e-10 1.8)
x_18_2_rise a_18_2_rise te_18_2_rise 0 0 supply18 supply18 z_18_2_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_2_rise z_18_2_rise half18 0
* input transition 0.0457886 ns, A=1
va_18_2_fall a_18_2_fall 0 1.8
vte_18_2_fall te_18_2_fall 0 pwl(0 0 1e-10 0 1.075899e-10 0.09 1.151583e-10 0.18 1.259315e-10 0.36 1.337343e-10 0.54 1.402303e-10 0.72 1.460816e-10 0.9 1.524192e-10 1.08 1.622262e-10 1.26 1.717201e-10 1.44 1.844791e-10 1.62 2.002166e-10 1.71 2.248971e-10 1.8)
x_18_2_fall a_18_2_fall te_18_2_fall 0 0 supply18 supply18 z_18_2_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_2_fall z_18_2_fall half18 0
* input transition 0.109545 ns, A=0
va_18_3_rise a_18_3_rise 0 0.0
vte_18_3_rise te_18_3_rise 0 pwl(0 0 1e-10 0 1.181582e-10 0.09 1.362649e-10 0.18 1.620386e-10 0.36 1.807062e-10 0.54 1.962473e-10 0.72 2.102461e-10 0.9 2.254082e-10 1.08 2.488706e-10 1.26 2.715836e-10 1.44 3.021083e-10 1.62 3.39759e-10 1.71 3.988048e-10 1.8)
x_18_3_rise a_18_3_rise te_18_3_rise 0 0 supply18 supply18 z_18_3_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_3_rise z_18_3_rise half18 0
* input transition 0.109545 ns, A=1
va_18_3_fall a_18_3_fall 0 1.8
vte_18_3_fall te_18_3_fall 0 pwl(0 0 1e-10 0 1.181582e-10 0.09 1.362649e-10 0.18 1.620386e-10 0.36 1.807062e-10 0.54 1.962473e-10 0.72 2.102461e-10 0.9 2.254082e-10 1.08 2.488706e-10 1.26 2.715836e-10 1.44 3.021083e-10 1.62 3.39759e-10 1.71 3.988048e-10 1.8)
x_18_3_fall a_18_3_fall te_18_3_fall 0 0 supply18 supply18 z_18_3_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_3_fall z_18_3_fall half18 0
* input transition 0.262074 ns, A=0
va_18_4_rise a_18_4_rise 0 0.0
vte_18_4_rise te_18_4_rise 0 pwl(0 0 1e-10 0 1.434414e-10 0.09 1.867596e-10 0.18 2.484204e-10 0.36 2.930804e-10 0.54 3.302608e-10 0.72 3.637513e-10 0.9 4.000249e-10 1.08 4.561559e-10 1.26 5.104944e-10 1.44 5.835213e-10 1.62 6.735961e-10 1.71 8.148566e-10 1.8)
x_18_4_rise a_18_4_rise te_18_4_rise 0 0 supply18 supply18 z_18_4_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_4_rise z_18_4_rise half18 0
* input transition 0.262074 ns, A=1
va_18_4_fall a_18_4_fall 0 1.8
vte_18_4_fall te_18_4_fall 0 pwl(0 0 1e-10 0 1.434414e-10 0.09 1.867596e-10 0.18 2.484204e-10 0.36 2.930804e-10 0.54 3.302608e-10 0.72 3.637513e-10 0.9 4.000249e-10 1.08 4.561559e-10 1.26 5.104944e-10 1.44 5.835213e-10 1.62 6.735961e-10 1.71 8.148566e-10 1.8)
x_18_4_fall a_18_4_fall te_18_4_fall 0 0 supply18 supply18 z_18_4_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_4_fall z_18_4_fall half18 0
* input transition 0.626986 ns, A=0
va_18_5_rise a_18_5_rise 0 0.0
vte_18_5_rise te_18_5_rise 0 pwl(0 0 1e-10 0 2.039292e-10 0.09 3.075637e-10 0.18 4.55081e-10 0.36 5.619257e-10 0.54 6.508762e-10 0.72 7.309987e-10 0.9 8.177798e-10 1.08 9.520677e-10 1.26 1.082067e-09 1.44 1.256777e-09 1.62 1.472272e-09 1.71 1.810223e-09 1.8)
x_18_5_rise a_18_5_rise te_18_5_rise 0 0 supply18 supply18 z_18_5_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_5_rise z_18_5_rise half18 0
* input transition 0.626986 ns, A=1
va_18_5_fall a_18_5_fall 0 1.8
vte_18_5_fall te_18_5_fall 0 pwl(0 0 1e-10 0 2.039292e-10 0.09 3.075637e-10 0.18 4.55081e-10 0.36 5.619257e-10 0.54 6.508762e-10 0.72 7.309987e-10 0.9 8.177798e-10 1.08 9.520677e-10 1.26 1.082067e-09 1.44 1.256777e-09 1.62 1.472272e-09 1.71 1.810223e-09 1.8)
x_18_5_fall a_18_5_fall te_18_5_fall 0 0 supply18 supply18 z_18_5_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_5_fall z_18_5_fall half18 0
* input transition 1.5 ns, A=0
va_18_6_rise a_18_6_rise 0 0.0
vte_18_6_rise te_18_6_rise 0 pwl(0 0 1e-10 0 3.4864e-10 0.09 5.96575e-10 0.18 9.49495e-10 0.36 1.20511e-09 0.54 1.417915e-09 0.72 1.6096e-09 0.9 1.817215e-09 1.08 2.138485e-09 1.26 2.449495e-09 1.44 2.86747e-09 1.62 3.38302e-09 1.71 4.191535e-09 1.8)
x_18_6_rise a_18_6_rise te_18_6_rise 0 0 supply18 supply18 z_18_6_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_6_rise z_18_6_rise half18 0
* input transition 1.5 ns, A=1
va_18_6_fall a_18_6_fall 0 1.8
vte_18_6_fall te_18_6_fall 0 pwl(0 0 1e-10 0 3.4864e-10 0.09 5.96575e-10 0.18 9.49495e-10 0.36 1.20511e-09 0.54 1.417915e-09 0.72 1.6096e-09 0.9 1.817215e-09 1.08 2.138485e-09 1.26 2.449495e-09 1.44 2.86747e-09 1.62 3.38302e-09 1.71 4.191535e-09 1.8)
x_18_6_fall a_18_6_fall te_18_6_fall 0 0 supply18 supply18 z_18_6_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_6_fall z_18_6_fall half18 0

* CASES AT 1.2 V
* input transition 0.014 ns, A=0
va_12_0_rise a_12_0_rise 0 0.0
vte_12_0_rise te_12_0_rise 0 pwl(0 0 1e-10 0 1.023206e-10 0.06 1.046347e-10 0.12 1.079286e-10 0.24 1.103144e-10 0.36 1.123005e-10 0.48 1.140896e-10 0.6 1.160273e-10 0.72 1.190259e-10 0.84 1.219286e-10 0.96 1.258297e-10 1.08 1.306415e-10 1.14 1.381877e-10 1.2)
x_12_0_rise a_12_0_rise te_12_0_rise 0 0 supply12 supply12 z_12_0_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_0_rise z_12_0_rise half12 0
* input transition 0.014 ns, A=1
va_12_0_fall a_12_0_fall 0 1.2
vte_12_0_fall te_12_0_fall 0 pwl(0 0 1e-10 0 1.023206e-10 0.06 1.046347e-10 0.12 1.079286e-10 0.24 1.103144e-10 0.36 1.123005e-10 0.48 1.140896e-10 0.6 1.160273e-10 0.72 1.190259e-10 0.84 1.219286e-10 0.96 1.258297e-10 1.08 1.306415e-10 1.14 1.381877e-10 1.2)
x_12_0_fall a_12_0_fall te_12_0_fall 0 0 supply12 supply12 z_12_0_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_0_fall z_12_0_fall half12 0
* input transition 0.0371654 ns, A=0
va_12_1_rise a_12_1_rise 0 0.0
vte_12_1_rise te_12_1_rise 0 pwl(0 0 1e-10 0 1.061605e-10 0.06 1.123036e-10 0.12 1.210479e-10 0.24 1.273812e-10 0.36 1.326539e-10 0.48 1.374033e-10 0.6 1.425473e-10 0.72 1.505074e-10 0.84 1.582133e-10 0.96 1.685694e-10 1.08 1.813432e-10 1.14 2.013757e-10 1.2)
x_12_1_rise a_12_1_rise te_12_1_rise 0 0 supply12 supply12 z_12_1_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_1_rise z_12_1_rise half12 0
* input transition 0.0371654 ns, A=1
va_12_1_fall a_12_1_fall 0 1.2
vte_12_1_fall te_12_1_fall 0 pwl(0 0 1e-10 0 1.061605e-10 0.06 1.123036e-10 0.12 1.210479e-10 0.24 1.273812e-10 0.36 1.326539e-10 0.48 1.374033e-10 0.6 1.425473e-10 0.72 1.505074e-10 0.84 1.582133e-10 0.96 1.685694e-10 1.08 1.813432e-10 1.14 2.013757e-10 1.2)
x_12_1_fall a_12_1_fall te_12_1_fall 0 0 supply12 supply12 z_12_1_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_1_fall z_12_1_fall half12 0
* input transition 0.0986622 ns, A=0
va_12_2_rise a_12_2_rise 0 0.0
vte_12_2_rise te_12_2_rise 0 pwl(0 0 1e-10 0 1.163542e-10 0.06 1.326621e-10 0.12 1.558754e-10 0.24 1.726884e-10 0.36 1.866856e-10 0.48 1.992936e-10 0.6 2.129495e-10 0.72 2.340809e-10 0.84 2.545376e-10 0.96 2.820298e-10 1.08 3.1594e-10 1.14 3.691199e-10 1.2)
x_12_2_rise a_12_2_rise te_12_2_rise 0 0 supply12 supply12 z_12_2_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_2_rise z_12_2_rise half12 0
* input transition 0.0986622 ns, A=1
va_12_2_fall a_12_2_fall 0 1.2
vte_12_2_fall te_12_2_fall 0 pwl(0 0 1e-10 0 1.163542e-10 0.06 1.326621e-10 0.12 1.558754e-10 0.24 1.726884e-10 0.36 1.866856e-10 0.48 1.992936e-10 0.6 2.129495e-10 0.72 2.340809e-10 0.84 2.545376e-10 0.96 2.820298e-10 1.08 3.1594e-10 1.14 3.691199e-10 1.2)
x_12_2_fall a_12_2_fall te_12_2_fall 0 0 supply12 supply12 z_12_2_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_2_fall z_12_2_fall half12 0
* input transition 0.261916 ns, A=0
va_12_3_rise a_12_3_rise 0 0.0
vte_12_3_rise te_12_3_rise 0 pwl(0 0 1e-10 0 1.434152e-10 0.06 1.867073e-10 0.12 2.483309e-10 0.24 2.92964e-10 0.36 3.30122e-10 0.48 3.635923e-10 0.6 3.998441e-10 0.72 4.559412e-10 0.84 5.102469e-10 0.96 5.832298e-10 1.08 6.732503e-10 1.14 8.144257e-10 1.2)
x_12_3_rise a_12_3_rise te_12_3_rise 0 0 supply12 supply12 z_12_3_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_3_rise z_12_3_rise half12 0
* input transition 0.261916 ns, A=1
va_12_3_fall a_12_3_fall 0 1.2
vte_12_3_fall te_12_3_fall 0 pwl(0 0 1e-10 0 1.434152e-10 0.06 1.867073e-10 0.12 2.483309e-10 0.24 2.92964e-10 0.36 3.30122e-10 0.48 3.635923e-10 0.6 3.998441e-10 0.72 4.559412e-10 0.84 5.102469e-10 0.96 5.832298e-10 1.08 6.732503e-10 1.14 8.144257e-10 1.2)
x_12_3_fall a_12_3_fall te_12_3_fall 0 0 supply12 supply12 z_12_3_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_3_fall z_12_3_fall half12 0
* input transition 0.695302 ns, A=0
va_12_4_rise a_12_4_rise 0 0.0
vte_12_4_rise te_12_4_rise 0 pwl(0 0 1e-10 0 2.152533e-10 0.06 3.301797e-10 0.12 4.937704e-10 0.24 6.122568e-10 0.36 7.108993e-10 0.48 7.997519e-10 0.6 8.959887e-10 0.72 1.044908e-09 0.84 1.189072e-09 0.96 1.382818e-09 1.08 1.621794e-09 1.14 1.996568e-09 1.2)
x_12_4_rise a_12_4_rise te_12_4_rise 0 0 supply12 supply12 z_12_4_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_4_rise z_12_4_rise half12 0
* input transition 0.695302 ns, A=1
va_12_4_fall a_12_4_fall 0 1.2
vte_12_4_fall te_12_4_fall 0 pwl(0 0 1e-10 0 2.152533e-10 0.06 3.301797e-10 0.12 4.937704e-10 0.24 6.122568e-10 0.36 7.108993e-10 0.48 7.997519e-10 0.6 8.959887e-10 0.72 1.044908e-09 0.84 1.189072e-09 0.96 1.382818e-09 1.08 1.621794e-09 1.14 1.996568e-09 1.2)
x_12_4_fall a_12_4_fall te_12_4_fall 0 0 supply12 supply12 z_12_4_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_4_fall z_12_4_fall half12 0
* input transition 1.8458 ns, A=0
va_12_5_rise a_12_5_rise 0 0.0
vte_12_5_rise te_12_5_rise 0 pwl(0 0 1e-10 0 4.059598e-10 0.06 7.110521e-10 0.12 1.145332e-09 0.24 1.459875e-09 0.36 1.721738e-09 0.48 1.957613e-09 0.6 2.21309e-09 0.72 2.608424e-09 0.84 2.991132e-09 0.96 3.505464e-09 1.08 4.139866e-09 1.14 5.13477e-09 1.2)
x_12_5_rise a_12_5_rise te_12_5_rise 0 0 supply12 supply12 z_12_5_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_5_rise z_12_5_rise half12 0
* input transition 1.8458 ns, A=1
va_12_5_fall a_12_5_fall 0 1.2
vte_12_5_fall te_12_5_fall 0 pwl(0 0 1e-10 0 4.059598e-10 0.06 7.110521e-10 0.12 1.145332e-09 0.24 1.459875e-09 0.36 1.721738e-09 0.48 1.957613e-09 0.6 2.21309e-09 0.72 2.608424e-09 0.84 2.991132e-09 0.96 3.505464e-09 1.08 4.139866e-09 1.14 5.13477e-09 1.2)
x_12_5_fall a_12_5_fall te_12_5_fall 0 0 supply12 supply12 z_12_5_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_5_fall z_12_5_fall half12 0
* input transition 4.9 ns, A=0
va_12_6_rise a_12_6_rise 0 0.0
vte_12_6_rise te_12_6_rise 0 pwl(0 0 1e-10 0 9.12224e-10 0.06 1.722145e-09 0.12 2.875017e-09 0.24 3.710026e-09 0.36 4.405189e-09 0.48 5.03136e-09 0.6 5.709569e-09 0.72 6.759051e-09 0.84 7.775017e-09 0.96 9.140402e-09 1.08 1.082453e-08 1.14 1.346568e-08 1.2)
x_12_6_rise a_12_6_rise te_12_6_rise 0 0 supply12 supply12 z_12_6_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_6_rise z_12_6_rise half12 0
* input transition 4.9 ns, A=1
va_12_6_fall a_12_6_fall 0 1.2
vte_12_6_fall te_12_6_fall 0 pwl(0 0 1e-10 0 9.12224e-10 0.06 1.722145e-09 0.12 2.875017e-09 0.24 3.710026e-09 0.36 4.405189e-09 0.48 5.03136e-09 0.6 5.709569e-09 0.72 6.759051e-09 0.84 7.775017e-09 0.96 9.140402e-09 1.08 1.082453e-08 1.14 1.346568e-08 1.2)
x_12_6_fall a_12_6_fall te_12_6_fall 0 0 supply12 supply12 z_12_6_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_6_fall z_12_6_fall half12 0

.control
set num_threads=1
tran 3.333333e-13 1.446568e-08 0 3.333333e-13
let size_18_0_rise = abs(i(vprobe_18_0_rise))
meas tran cross_18_0_rise when v(te_18_0_rise)=0.9 rise=1
meas tran before_18_0_rise find size_18_0_rise at=50p
meas tran after_18_0_rise find size_18_0_rise at=1.446568e-08
let level_18_0_rise = 0.5 * before_18_0_rise
meas tran last_18_0_rise when size_18_0_rise=$&level_18_0_rise fall=last
let delay_18_0_rise = last_18_0_rise - cross_18_0_rise
print delay_18_0_rise
let size_18_0_fall = abs(i(vprobe_18_0_fall))
meas tran cross_18_0_fall when v(te_18_0_fall)=0.9 rise=1
meas tran before_18_0_fall find size_18_0_fall at=50p
meas tran after_18_0_fall find size_18_0_fall at=1.446568e-08
let level_18_0_fall = 0.5 * before_18_0_fall
meas tran last_18_0_fall when size_18_0_fall=$&level_18_0_fall fall=last
let delay_18_0_fall = last_18_0_fall - cross_18_0_fall
print delay_18_0_fall
let size_18_1_rise = abs(i(vprobe_18_1_rise))
meas tran cross_18_1_rise when v(te_18_1_rise)=0.9 rise=1
meas tran before_18_1_rise find size_18_1_rise at=50p
meas tran after_18_1_rise find size_18_1_rise at=1.446568e-08
let level_18_1_rise = 0.5 * before_18_1_rise
meas tran last_18_1_rise when size_18_1_rise=$&level_18_1_rise fall=last
let delay_18_1_rise = last_18_1_rise - cross_18_1_rise
print delay_18_1_rise
let size_18_1_fall = abs(i(vprobe_18_1_fall))
meas tran cross_18_1_fall when v(te_18_1_fall)=0.9 rise=1
meas tran before_18_1_fall find size_18_1_fall at=50p
meas tran after_18_1_fall find size_18_1_fall at=1.446568e-08
let level_18_1_fall = 0.5 * before_18_1_fall
meas tran last_18_1_fall when size_18_1_fall=$&level_18_1_fall fall=last
let delay_18_1_fall = last_18_1_fall - cross_18_1_fall
print delay_18_1_fall
let size_18_2_rise = abs(i(vprobe_18_2_rise))
meas tran cross_18_2_rise when v(te_18_2_rise)=0.9 rise=1
meas tran before_18_2_rise find size_18_2_rise at=50p
meas tran after_18_2_rise find size_18_2_rise at=1.446568e-08
let level_18_2_rise = 0.5 * before_18_2_rise
meas tran last_18_2_rise when size_18_2_rise=$&level_18_2_rise fall=last
let delay_18_2_rise = last_18_2_rise - cross_18_2_rise
print delay_18_2_rise
let size_18_2_fall = abs(i(vprobe_18_2_fall))
meas tran cross_18_2_fall when v(te_18_2_fall)=0.9 rise=1
meas tran before_18_2_fall find size_18_2_fall at=50p
meas tran after_18_2_fall find size_18_2_fall at=1.446568e-08
let level_18_2_fall = 0.5 * before_18_2_fall
meas tran last_18_2_fall when size_18_2_fall=$&level_18_2_fall fall=last
let delay_18_2_fall = last_18_2_fall - cross_18_2_fall
print delay_18_2_fall
let size_18_3_rise = abs(i(vprobe_18_3_rise))
meas tran cross_18_3_rise when v(te_18_3_rise)=0.9 rise=1
meas tran before_18_3_rise find size_18_3_rise at=50p
meas tran after_18_3_rise find size_18_3_rise at=1.446568e-08
let level_18_3_rise = 0.5 * before_18_3_rise
meas tran last_18_3_rise when size_18_3_rise=$&level_18_3_rise fall=last
let delay_18_3_rise = last_18_3_rise - cross_18_3_rise
print delay_18_3_rise
let size_18_3_fall = abs(i(vprobe_18_3_fall))
meas tran cross_18_3_fall when v(te_18_3_fall)=0.9 rise=1
meas tran before_18_3_fall find size_18_3_fall at=50p
meas tran after_18_3_fall find size_18_3_fall at=1.446568e-08
let level_18_3_fall = 0.5 * before_18_3_fall
meas tran last_18_3_fall when size_18_3_fall=$&level_18_3_fall fall=last
let delay_18_3_fall = last_18_3_fall - cross_18_3_fall
print delay_18_3_fall
let size_18_4_rise = abs(i(vprobe_18_4_rise))
meas tran cross_18_4_rise when v(te_18_4_rise)=0.9 rise=1
meas tran before_18_4_rise find size_18_4_rise at=50p
meas tran after_18_4_rise find size_18_4_rise at=1.446568e-08
let level_18_4_rise = 0.5 * before_18_4_rise
meas tran last_18_4_rise when size_18_4_rise=$&level_18_4_rise fall=last
let delay_18_4_rise = last_18_4_rise - cross_18_4_rise
print delay_18_4_rise
let size_18_4_fall = abs(i(vprobe_18_4_fall))
meas tran cross_18_4_fall when v(te_18_4_fall)=0.9 rise=1
meas tran before_18_4_fall find size_18_4_fall at=50p
meas tran after_18_4_fall find size_18_4_fall at=1.446568e-08
let level_18_4_fall = 0.5 * before_18_4_fall
meas tran last_18_4_fall when size_18_4_fall=$&level_18_4_fall fall=last
let delay_18_4_fall = last_18_4_fall - cross_18_4_fall
print delay_18_4_fall
let size_18_5_rise = abs(i(vprobe_18_5_rise))
meas tran cross_18_5_rise when v(te_18_5_rise)=0.9 rise=1
meas tran before_18_5_rise find size_18_5_rise at=50p
meas tran after_18_5_rise find size_18_5_rise at=1.446568e-08
let level_18_5_rise = 0.5 * before_18_5_rise
meas tran last_18_5_rise when size_18_5_rise=$&level_18_5_rise fall=last
let delay_18_5_rise = last_18_5_rise - cross_18_5_rise
print delay_18_5_rise
let size_18_5_fall = abs(i(vprobe_18_5_fall))
meas tran cross_18_5_fall when v(te_18_5_fall)=0.9 rise=1
meas tran before_18_5_fall find size_18_5_fall at=50p
meas tran after_18_5_fall find size_18_5_fall at=1.446568e-08
let level_18_5_fall = 0.5 * before_18_5_fall
meas tran last_18_5_fall when size_18_5_fall=$&level_18_5_fall fall=last
let delay_18_5_fall = last_18_5_fall - cross_18_5_fall
print delay_18_5_fall
let size_18_6_rise = abs(i(vprobe_18_6_rise))
meas tran cross_18_6_rise when v(te_18_6_rise)=0.9 rise=1
meas tran before_18_6_rise find size_18_6_rise at=50p
meas tran after_18_6_rise find size_18_6_rise at=1.446568e-08
let level_18_6_rise = 0.5 * before_18_6_rise
meas tran last_18_6_rise when size_18_6_rise=$&level_18_6_rise fall=last
let delay_18_6_rise = last_18_6_rise - cross_18_6_rise
print delay_18_6_rise
let size_18_6_fall = abs(i(vprobe_18_6_fall))
meas tran cross_18_6_fall when v(te_18_6_fall)=0.9 rise=1
meas tran before_18_6_fall find size_18_6_fall at=50p
meas tran after_18_6_fall find size_18_6_fall at=1.446568e-08
let level_18_6_fall = 0.5 * before_18_6_fall
meas tran last_18_6_fall when size_18_6_fall=$&level_18_6_fall fall=last
let delay_18_6_fall = last_18_6_fall - cross_18_6_fall
print delay_18_6_fall
let size_12_0_rise = abs(i(vprobe_12_0_rise))
meas tran cross_12_0_rise when v(te_12_0_rise)=0.6 rise=1
meas tran before_12_0_rise find size_12_0_rise at=50p
meas tran after_12_0_rise find size_12_0_rise at=1.446568e-08
let level_12_0_rise = 0.5 * before_12_0_rise
meas tran last_12_0_rise when size_12_0_rise=$&level_12_0_rise fall=last
let delay_12_0_rise = last_12_0_rise - cross_12_0_rise
print delay_12_0_rise
let size_12_0_fall = abs(i(vprobe_12_0_fall))
meas tran cross_12_0_fall when v(te_12_0_fall)=0.6 rise=1
meas tran before_12_0_fall find size_12_0_fall at=50p
meas tran after_12_0_fall find size_12_0_fall at=1.446568e-08
let level_12_0_fall = 0.5 * before_12_0_fall
meas tran last_12_0_fall when size_12_0_fall=$&level_12_0_fall fall=last
let delay_12_0_fall = last_12_0_fall - cross_12_0_fall
print delay_12_0_fall
let size_12_1_rise = abs(i(vprobe_12_1_rise))
meas tran cross_12_1_rise when v(te_12_1_rise)=0.6 rise=1
meas tran before_12_1_rise find size_12_1_rise at=50p
meas tran after_12_1_rise find size_12_1_rise at=1.446568e-08
let level_12_1_rise = 0.5 * before_12_1_rise
meas tran last_12_1_rise when size_12_1_rise=$&level_12_1_rise fall=last
let delay_12_1_rise = last_12_1_rise - cross_12_1_rise
print delay_12_1_rise
let size_12_1_fall = abs(i(vprobe_12_1_fall))
meas tran cross_12_1_fall when v(te_12_1_fall)=0.6 rise=1
meas tran before_12_1_fall find size_12_1_fall at=50p
meas tran after_12_1_fall find size_12_1_fall at=1.446568e-08
let level_12_1_fall = 0.5 * before_12_1_fall
meas tran last_12_1_fall when size_12_1_fall=$&level_12_1_fall fall=last
let delay_12_1_fall = last_12_1_fall - cross_12_1_fall
print delay_12_1_fall
let size_12_2_rise = abs(i(vprobe_12_2_rise))
meas tran cross_12_2_rise when v(te_12_2_rise)=0.6 rise=1
meas tran before_12_2_rise find size_12_2_rise at=50p
meas tran after_12_2_rise find size_12_2_rise at=1.446568e-08
let level_12_2_rise = 0.5 * before_12_2_rise
meas tran last_12_2_rise when size_12_2_rise=$&level_12_2_rise fall=last
let delay_12_2_rise = last_12_2_rise - cross_12_2_rise
print delay_12_2_rise
let size_12_2_fall = abs(i(vprobe_12_2_fall))
meas tran cross_12_2_fall when v(te_12_2_fall)=0.6 rise=1
meas tran before_12_2_fall find size_12_2_fall at=50p
meas tran after_12_2_fall find size_12_2_fall at=1.446568e-08
let level_12_2_fall = 0.5 * before_12_2_fall
meas tran last_12_2_fall when size_12_2_fall=$&level_12_2_fall fall=last
let delay_12_2_fall = last_12_2_fall - cross_12_2_fall
print delay_12_2_fall
let size_12_3_rise = abs(i(vprobe_12_3_rise))
meas tran cross_12_3_rise when v(te_12_3_rise)=0.6 rise=1
meas tran before_12_3_rise find size_12_3_rise at=50p
meas tran after_12_3_rise find size_12_3_rise at=1.446568e-08
let level_12_3_rise = 0.5 * before_12_3_rise
meas tran last_12_3_rise when size_12_3_rise=$&level_12_3_rise fall=last
let delay_12_3_rise = last_12_3_rise - cross_12_3_rise
print delay_12_3_rise
let size_12_3_fall = abs(i(vprobe_12_3_fall))
meas tran cross_12_3_fall when v(te_12_3_fall)=0.6 rise=1
meas tran before_12_3_fall find size_12_3_fall at=50p
meas tran after_12_3_fall find size_12_3_fall at=1.446568e-08
let level_12_3_fall = 0.5 * before_12_3_fall
meas tran last_12_3_fall when size_12_3_fall=$&level_12_3_fall fall=last
let delay_12_3_fall = last_12_3_fall - cross_12_3_fall
print delay_12_3_fall
let size_12_4_rise = abs(i(vprobe_12_4_rise))
meas tran cross_12_4_rise when v(te_12_4_rise)=0.6 rise=1
meas tran before_12_4_rise find size_12_4_rise at=50p
meas tran after_12_4_rise find size_12_4_rise at=1.446568e-08
let level_12_4_rise = 0.5 * before_12_4_rise
meas tran last_12_4_rise when size_12_4_rise=$&level_12_4_rise fall=last
let delay_12_4_rise = last_12_4_rise - cross_12_4_rise
print delay_12_4_rise
let size_12_4_fall = abs(i(vprobe_12_4_fall))
meas tran cross_12_4_fall when v(te_12_4_fall)=0.6 rise=1
meas tran before_12_4_fall find size_12_4_fall at=50p
meas tran after_12_4_fall find size_12_4_fall at=1.446568e-08
let level_12_4_fall = 0.5 * before_12_4_fall
meas tran last_12_4_fall when size_12_4_fall=$&level_12_4_fall fall=last
let delay_12_4_fall = last_12_4_fall - cross_12_4_fall
print delay_12_4_fall
let size_12_5_rise = abs(i(vprobe_12_5_rise))
meas tran cross_12_5_rise when v(te_12_5_rise)=0.6 rise=1
meas tran before_12_5_rise find size_12_5_rise at=50p
meas tran after_12_5_rise find size_12_5_rise at=1.446568e-08
let level_12_5_rise = 0.5 * before_12_5_rise
meas tran last_12_5_rise when size_12_5_rise=$&level_12_5_rise fall=last
let delay_12_5_rise = last_12_5_rise - cross_12_5_rise
print delay_12_5_rise
let size_12_5_fall = abs(i(vprobe_12_5_fall))
meas tran cross_12_5_fall when v(te_12_5_fall)=0.6 rise=1
meas tran before_12_5_fall find size_12_5_fall at=50p
meas tran after_12_5_fall find size_12_5_fall at=1.446568e-08
let level_12_5_fall = 0.5 * before_12_5_fall
meas tran last_12_5_fall when size_12_5_fall=$&level_12_5_fall fall=last
let delay_12_5_fall = last_12_5_fall - cross_12_5_fall
print delay_12_5_fall
let size_12_6_rise = abs(i(vprobe_12_6_rise))
meas tran cross_12_6_rise when v(te_12_6_rise)=0.6 rise=1
meas tran before_12_6_rise find size_12_6_rise at=50p
meas tran after_12_6_rise find size_12_6_rise at=1.446568e-08
let level_12_6_rise = 0.5 * before_12_6_rise
meas tran last_12_6_rise when size_12_6_rise=$&level_12_6_rise fall=last
let delay_12_6_rise = last_12_6_rise - cross_12_6_rise
print delay_12_6_rise
let size_12_6_fall = abs(i(vprobe_12_6_fall))
meas tran cross_12_6_fall when v(te_12_6_fall)=0.6 rise=1
meas tran before_12_6_fall find size_12_6_fall at=50p
meas tran after_12_6_fall find size_12_6_fall at=1.446568e-08
let level_12_6_fall = 0.5 * before_12_6_fall
meas tran last_12_6_fall when size_12_6_fall=$&level_12_6_fall fall=last
let delay_12_6_fall = last_12_6_fall - cross_12_6_fall
print delay_12_6_fall
.endc
.end
