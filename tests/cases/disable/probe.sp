* Probe method for the test Liberty of the disable bench: ebufn_2 at 1.8 V and 1.2 V, tt, 25 C
* Each case holds Z at VDD/2 with a 0 V source, and its disable time runs from the TE_B 50% crossing
* until the current into that source has last fallen to half its value before the edge.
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
vte_18_0_rise te_18_0_rise 0 pwl(0 0 100p 0 1.133333e-10 1.8)
x_18_0_rise a_18_0_rise te_18_0_rise 0 0 supply18 supply18 z_18_0_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_0_rise z_18_0_rise half18 0
* input transition 0.008 ns, A=1
va_18_0_fall a_18_0_fall 0 1.8
vte_18_0_fall te_18_0_fall 0 pwl(0 0 100p 0 1.133333e-10 1.8)
x_18_0_fall a_18_0_fall te_18_0_fall 0 0 supply18 supply18 z_18_0_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_0_fall z_18_0_fall half18 0
* input transition 0.0191392 ns, A=0
va_18_1_rise a_18_1_rise 0 0.0
vte_18_1_rise te_18_1_rise 0 pwl(0 0 100p 0 1.318986e-10 1.8)
x_18_1_rise a_18_1_rise te_18_1_rise 0 0 supply18 supply18 z_18_1_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_1_rise z_18_1_rise half18 0
* input transition 0.0191392 ns, A=1
va_18_1_fall a_18_1_fall 0 1.8
vte_18_1_fall te_18_1_fall 0 pwl(0 0 100p 0 1.318986e-10 1.8)
x_18_1_fall a_18_1_fall te_18_1_fall 0 0 supply18 supply18 z_18_1_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_1_fall z_18_1_fall half18 0
* input transition 0.0457886 ns, A=0
va_18_2_rise a_18_2_rise 0 0.0
vte_18_2_rise te_18_2_rise 0 pwl(0 0 100p 0 1.763143e-10 1.8)
x_18_2_rise a_18_2_rise te_18_2_rise 0 0 supply18 supply18 z_18_2_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_2_rise z_18_2_rise half18 0
* input transition 0.0457886 ns, A=1
va_18_2_fall a_18_2_fall 0 1.8
vte_18_2_fall te_18_2_fall 0 pwl(0 0 100p 0 1.763143e-10 1.8)
x_18_2_fall a_18_2_fall te_18_2_fall 0 0 supply18 supply18 z_18_2_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_2_fall z_18_2_fall half18 0
* input transition 0.109545 ns, A=0
va_18_3_rise a_18_3_rise 0 0.0
vte_18_3_rise te_18_3_rise 0 pwl(0 0 100p 0 2.825742e-10 1.8)
x_18_3_rise a_18_3_rise te_18_3_rise 0 0 supply18 supply18 z_18_3_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_3_rise z_18_3_rise half18 0
* input transition 0.109545 ns, A=1
va_18_3_fall a_18_3_fall 0 1.8
vte_18_3_fall te_18_3_fall 0 pwl(0 0 100p 0 2.825742e-10 1.8)
x_18_3_fall a_18_3_fall te_18_3_fall 0 0 supply18 supply18 z_18_3_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_3_fall z_18_3_fall half18 0
* input transition 0.262074 ns, A=0
va_18_4_rise a_18_4_rise 0 0.0
vte_18_4_rise te_18_4_rise 0 pwl(0 0 100p 0 5.367902e-10 1.8)
x_18_4_rise a_18_4_rise te_18_4_rise 0 0 supply18 supply18 z_18_4_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_4_rise z_18_4_rise half18 0
* input transition 0.262074 ns, A=1
va_18_4_fall a_18_4_fall 0 1.8
vte_18_4_fall te_18_4_fall 0 pwl(0 0 100p 0 5.367902e-10 1.8)
x_18_4_fall a_18_4_fall te_18_4_fall 0 0 supply18 supply18 z_18_4_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_4_fall z_18_4_fall half18 0
* input transition 0.626986 ns, A=0
va_18_5_rise a_18_5_rise 0 0.0
vte_18_5_rise te_18_5_rise 0 pwl(0 0 100p 0 1.144976e-09 1.8)
x_18_5_rise a_18_5_rise te_18_5_rise 0 0 supply18 supply18 z_18_5_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_5_rise z_18_5_rise half18 0
* input transition 0.626986 ns, A=1
va_18_5_fall a_18_5_fall 0 1.8
vte_18_5_fall te_18_5_fall 0 pwl(0 0 100p 0 1.144976e-09 1.8)
x_18_5_fall a_18_5_fall te_18_5_fall 0 0 supply18 supply18 z_18_5_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_5_fall z_18_5_fall half18 0
* input transition 1.5 ns, A=0
va_18_6_rise a_18_6_rise 0 0.0
vte_18_6_rise te_18_6_rise 0 pwl(0 0 100p 0 2.600000e-09 1.8)
x_18_6_rise a_18_6_rise te_18_6_rise 0 0 supply18 supply18 z_18_6_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_6_rise z_18_6_rise half18 0
* input transition 1.5 ns, A=1
va_18_6_fall a_18_6_fall 0 1.8
vte_18_6_fall te_18_6_fall 0 pwl(0 0 100p 0 2.600000e-09 1.8)
x_18_6_fall a_18_6_fall te_18_6_fall 0 0 supply18 supply18 z_18_6_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_6_fall z_18_6_fall half18 0

* CASES AT 1.2 V
* input transition 0.014 ns, A=0
va_12_0_rise a_12_0_rise 0 0.0
vte_12_0_rise te_12_0_rise 0 pwl(0 0 100p 0 1.233333e-10 1.2)
x_12_0_rise a_12_0_rise te_12_0_rise 0 0 supply12 supply12 z_12_0_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_0_rise z_12_0_rise half12 0
* input transition 0.014 ns, A=1
va_12_0_fall a_12_0_fall 0 1.2
vte_12_0_fall te_12_0_fall 0 pwl(0 0 100p 0 1.233333e-10 1.2)
x_12_0_fall a_12_0_fall te_12_0_fall 0 0 supply12 supply12 z_12_0_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_0_fall z_12_0_fall half12 0
* input transition 0.0371654 ns, A=0
va_12_1_rise a_12_1_rise 0 0.0
vte_12_1_rise te_12_1_rise 0 pwl(0 0 100p 0 1.619424e-10 1.2)
x_12_1_rise a_12_1_rise te_12_1_rise 0 0 supply12 supply12 z_12_1_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_1_rise z_12_1_rise half12 0
* input transition 0.0371654 ns, A=1
va_12_1_fall a_12_1_fall 0 1.2
vte_12_1_fall te_12_1_fall 0 pwl(0 0 100p 0 1.619424e-10 1.2)
x_12_1_fall a_12_1_fall te_12_1_fall 0 0 supply12 supply12 z_12_1_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_1_fall z_12_1_fall half12 0
* input transition 0.0986622 ns, A=0
va_12_2_rise a_12_2_rise 0 0.0
vte_12_2_rise te_12_2_rise 0 pwl(0 0 100p 0 2.644370e-10 1.2)
x_12_2_rise a_12_2_rise te_12_2_rise 0 0 supply12 supply12 z_12_2_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_2_rise z_12_2_rise half12 0
* input transition 0.0986622 ns, A=1
va_12_2_fall a_12_2_fall 0 1.2
vte_12_2_fall te_12_2_fall 0 pwl(0 0 100p 0 2.644370e-10 1.2)
x_12_2_fall a_12_2_fall te_12_2_fall 0 0 supply12 supply12 z_12_2_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_2_fall z_12_2_fall half12 0
* input transition 0.261916 ns, A=0
va_12_3_rise a_12_3_rise 0 0.0
vte_12_3_rise te_12_3_rise 0 pwl(0 0 100p 0 5.365267e-10 1.2)
x_12_3_rise a_12_3_rise te_12_3_rise 0 0 supply12 supply12 z_12_3_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_3_rise z_12_3_rise half12 0
* input transition 0.261916 ns, A=1
va_12_3_fall a_12_3_fall 0 1.2
vte_12_3_fall te_12_3_fall 0 pwl(0 0 100p 0 5.365267e-10 1.2)
x_12_3_fall a_12_3_fall te_12_3_fall 0 0 supply12 supply12 z_12_3_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_3_fall z_12_3_fall half12 0
* input transition 0.695302 ns, A=0
va_12_4_rise a_12_4_rise 0 0.0
vte_12_4_rise te_12_4_rise 0 pwl(0 0 100p 0 1.258836e-09 1.2)
x_12_4_rise a_12_4_rise te_12_4_rise 0 0 supply12 supply12 z_12_4_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_4_rise z_12_4_rise half12 0
* input transition 0.695302 ns, A=1
va_12_4_fall a_12_4_fall 0 1.2
vte_12_4_fall te_12_4_fall 0 pwl(0 0 100p 0 1.258836e-09 1.2)
x_12_4_fall a_12_4_fall te_12_4_fall 0 0 supply12 supply12 z_12_4_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_4_fall z_12_4_fall half12 0
* input transition 1.8458 ns, A=0
va_12_5_rise a_12_5_rise 0 0.0
vte_12_5_rise te_12_5_rise 0 pwl(0 0 100p 0 3.176334e-09 1.2)
x_12_5_rise a_12_5_rise te_12_5_rise 0 0 supply12 supply12 z_12_5_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_5_rise z_12_5_rise half12 0
* input transition 1.8458 ns, A=1
va_12_5_fall a_12_5_fall 0 1.2
vte_12_5_fall te_12_5_fall 0 pwl(0 0 100p 0 3.176334e-09 1.2)
x_12_5_fall a_12_5_fall te_12_5_fall 0 0 supply12 supply12 z_12_5_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_5_fall z_12_5_fall half12 0
* input transition 4.9 ns, A=0
va_12_6_rise a_12_6_rise 0 0.0
vte_12_6_rise te_12_6_rise 0 pwl(0 0 100p 0 8.266667e-09 1.2)
x_12_6_rise a_12_6_rise te_12_6_rise 0 0 supply12 supply12 z_12_6_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_6_rise z_12_6_rise half12 0
* input transition 4.9 ns, A=1
va_12_6_fall a_12_6_fall 0 1.2
vte_12_6_fall te_12_6_fall 0 pwl(0 0 100p 0 8.266667e-09 1.2)
x_12_6_fall a_12_6_fall te_12_6_fall 0 0 supply12 supply12 z_12_6_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_6_fall z_12_6_fall half12 0

.control
set num_threads=1
tran 3.333333e-13 9.266667e-09 0 3.333333e-13
let size_18_0_rise = abs(i(vprobe_18_0_rise))
meas tran cross_18_0_rise when v(te_18_0_rise)=0.9 rise=1
meas tran before_18_0_rise find size_18_0_rise at=50p
meas tran after_18_0_rise find size_18_0_rise at=9.266667e-09
let level_18_0_rise = 0.5 * before_18_0_rise
meas tran last_18_0_rise when size_18_0_rise=$&level_18_0_rise fall=last
let delay_18_0_rise = last_18_0_rise - cross_18_0_rise
print delay_18_0_rise
let size_18_0_fall = abs(i(vprobe_18_0_fall))
meas tran cross_18_0_fall when v(te_18_0_fall)=0.9 rise=1
meas tran before_18_0_fall find size_18_0_fall at=50p
meas tran after_18_0_fall find size_18_0_fall at=9.266667e-09
let level_18_0_fall = 0.5 * before_18_0_fall
meas tran last_18_0_fall when size_18_0_fall=$&level_18_0_fall fall=last
let delay_18_0_fall = last_18_0_fall - cross_18_0_fall
print delay_18_0_fall
let size_18_1_rise = abs(i(vprobe_18_1_rise))
meas tran cross_18_1_rise when v(te_18_1_rise)=0.9 rise=1
meas tran before_18_1_rise find size_18_1_rise at=50p
meas tran after_18_1_rise find size_18_1_rise at=9.266667e-09
let level_18_1_rise = 0.5 * before_18_1_rise
meas tran last_18_1_rise when size_18_1_rise=$&level_18_1_rise fall=last
let delay_18_1_rise = last_18_1_rise - cross_18_1_rise
print delay_18_1_rise
let size_18_1_fall = abs(i(vprobe_18_1_fall))
meas tran cross_18_1_fall when v(te_18_1_fall)=0.9 rise=1
meas tran before_18_1_fall find size_18_1_fall at=50p
meas tran after_18_1_fall find size_18_1_fall at=9.266667e-09
let level_18_1_fall = 0.5 * before_18_1_fall
meas tran last_18_1_fall when size_18_1_fall=$&level_18_1_fall fall=last
let delay_18_1_fall = last_18_1_fall - cross_18_1_fall
print delay_18_1_fall
let size_18_2_rise = abs(i(vprobe_18_2_rise))
meas tran cross_18_2_rise when v(te_18_2_rise)=0.9 rise=1
meas tran before_18_2_rise find size_18_2_rise at=50p
meas tran after_18_2_rise find size_18_2_rise at=9.266667e-09
let level_18_2_rise = 0.5 * before_18_2_rise
meas tran last_18_2_rise when size_18_2_rise=$&level_18_2_rise fall=last
let delay_18_2_rise = last_18_2_rise - cross_18_2_rise
print delay_18_2_rise
let size_18_2_fall = abs(i(vprobe_18_2_fall))
meas tran cross_18_2_fall when v(te_18_2_fall)=0.9 rise=1
meas tran before_18_2_fall find size_18_2_fall at=50p
meas tran after_18_2_fall find size_18_2_fall at=9.266667e-09
let level_18_2_fall = 0.5 * before_18_2_fall
meas tran last_18_2_fall when size_18_2_fall=$&level_18_2_fall fall=last
let delay_18_2_fall = last_18_2_fall - cross_18_2_fall
print delay_18_2_fall
let size_18_3_rise = abs(i(vprobe_18_3_rise))
meas tran cross_18_3_rise when v(te_18_3_rise)=0.9 rise=1
meas tran before_18_3_rise find size_18_3_rise at=50p
meas tran after_18_3_rise find size_18_3_rise at=9.266667e-09
let level_18_3_rise = 0.5 * before_18_3_rise
meas tran last_18_3_rise when size_18_3_rise=$&level_18_3_rise fall=last
let delay_18_3_rise = last_18_3_rise - cross_18_3_rise
print delay_18_3_rise
let size_18_3_fall = abs(i(vprobe_18_3_fall))
meas tran cross_18_3_fall when v(te_18_3_fall)=0.9 rise=1
meas tran before_18_3_fall find size_18_3_fall at=50p
meas tran after_18_3_fall find size_18_3_fall at=9.266667e-09
let level_18_3_fall = 0.5 * before_18_3_fall
meas tran last_18_3_fall when size_18_3_fall=$&level_18_3_fall fall=last
let delay_18_3_fall = last_18_3_fall - cross_18_3_fall
print delay_18_3_fall
let size_18_4_rise = abs(i(vprobe_18_4_rise))
meas tran cross_18_4_rise when v(te_18_4_rise)=0.9 rise=1
meas tran before_18_4_rise find size_18_4_rise at=50p
meas tran after_18_4_rise find size_18_4_rise at=9.266667e-09
let level_18_4_rise = 0.5 * before_18_4_rise
meas tran last_18_4_rise when size_18_4_rise=$&level_18_4_rise fall=last
let delay_18_4_rise = last_18_4_rise - cross_18_4_rise
print delay_18_4_rise
let size_18_4_fall = abs(i(vprobe_18_4_fall))
meas tran cross_18_4_fall when v(te_18_4_fall)=0.9 rise=1
meas tran before_18_4_fall find size_18_4_fall at=50p
meas tran after_18_4_fall find size_18_4_fall at=9.266667e-09
let level_18_4_fall = 0.5 * before_18_4_fall
meas tran last_18_4_fall when size_18_4_fall=$&level_18_4_fall fall=last
let delay_18_4_fall = last_18_4_fall - cross_18_4_fall
print delay_18_4_fall
let size_18_5_rise = abs(i(vprobe_18_5_rise))
meas tran cross_18_5_rise when v(te_18_5_rise)=0.9 rise=1
meas tran before_18_5_rise find size_18_5_rise at=50p
meas tran after_18_5_rise find size_18_5_rise at=9.266667e-09
let level_18_5_rise = 0.5 * before_18_5_rise
meas tran last_18_5_rise when size_18_5_rise=$&level_18_5_rise fall=last
let delay_18_5_rise = last_18_5_rise - cross_18_5_rise
print delay_18_5_rise
let size_18_5_fall = abs(i(vprobe_18_5_fall))
meas tran cross_18_5_fall when v(te_18_5_fall)=0.9 rise=1
meas tran before_18_5_fall find size_18_5_fall at=50p
meas tran after_18_5_fall find size_18_5_fall at=9.266667e-09
let level_18_5_fall = 0.5 * before_18_5_fall
meas tran last_18_5_fall when size_18_5_fall=$&level_18_5_fall fall=last
let delay_18_5_fall = last_18_5_fall - cross_18_5_fall
print delay_18_5_fall
let size_18_6_rise = abs(i(vprobe_18_6_rise))
meas tran cross_18_6_rise when v(te_18_6_rise)=0.9 rise=1
meas tran before_18_6_rise find size_18_6_rise at=50p
meas tran after_18_6_rise find size_18_6_rise at=9.266667e-09
let level_18_6_rise = 0.5 * before_18_6_rise
meas tran last_18_6_rise when size_18_6_rise=$&level_18_6_rise fall=last
let delay_18_6_rise = last_18_6_rise - cross_18_6_rise
print delay_18_6_rise
let size_18_6_fall = abs(i(vprobe_18_6_fall))
meas tran cross_18_6_fall when v(te_18_6_fall)=0.9 rise=1
meas tran before_18_6_fall find size_18_6_fall at=50p
meas tran after_18_6_fall find size_18_6_fall at=9.266667e-09
let level_18_6_fall = 0.5 * before_18_6_fall
meas tran last_18_6_fall when size_18_6_fall=$&level_18_6_fall fall=last
let delay_18_6_fall = last_18_6_fall - cross_18_6_fall
print delay_18_6_fall
let size_12_0_rise = abs(i(vprobe_12_0_rise))
meas tran cross_12_0_rise when v(te_12_0_rise)=0.6 rise=1
meas tran before_12_0_rise find size_12_0_rise at=50p
meas tran after_12_0_rise find size_12_0_rise at=9.266667e-09
let level_12_0_rise = 0.5 * before_12_0_rise
meas tran last_12_0_rise when size_12_0_rise=$&level_12_0_rise fall=last
let delay_12_0_rise = last_12_0_rise - cross_12_0_rise
print delay_12_0_rise
let size_12_0_fall = abs(i(vprobe_12_0_fall))
meas tran cross_12_0_fall when v(te_12_0_fall)=0.6 rise=1
meas tran before_12_0_fall find size_12_0_fall at=50p
meas tran after_12_0_fall find size_12_0_fall at=9.266667e-09
let level_12_0_fall = 0.5 * before_12_0_fall
meas tran last_12_0_fall when size_12_0_fall=$&level_12_0_fall fall=last
let delay_12_0_fall = last_12_0_fall - cross_12_0_fall
print delay_12_0_fall
let size_12_1_rise = abs(i(vprobe_12_1_rise))
meas tran cross_12_1_rise when v(te_12_1_rise)=0.6 rise=1
meas tran before_12_1_rise find size_12_1_rise at=50p
meas tran after_12_1_rise find size_12_1_rise at=9.266667e-09
let level_12_1_rise = 0.5 * before_12_1_rise
meas tran last_12_1_rise when size_12_1_rise=$&level_12_1_rise fall=last
let delay_12_1_rise = last_12_1_rise - cross_12_1_rise
print delay_12_1_rise
let size_12_1_fall = abs(i(vprobe_12_1_fall))
meas tran cross_12_1_fall when v(te_12_1_fall)=0.6 rise=1
meas tran before_12_1_fall find size_12_1_fall at=50p
meas tran after_12_1_fall find size_12_1_fall at=9.266667e-09
let level_12_1_fall = 0.5 * before_12_1_fall
meas tran last_12_1_fall when size_12_1_fall=$&level_12_1_fall fall=last
let delay_12_1_fall = last_12_1_fall - cross_12_1_fall
print delay_12_1_fall
let size_12_2_rise = abs(i(vprobe_12_2_rise))
meas tran cross_12_2_rise when v(te_12_2_rise)=0.6 rise=1
meas tran before_12_2_rise find size_12_2_rise at=50p
meas tran after_12_2_rise find size_12_2_rise at=9.266667e-09
let level_12_2_rise = 0.5 * before_12_2_rise
meas tran last_12_2_rise when size_12_2_rise=$&level_12_2_rise fall=last
let delay_12_2_rise = last_12_2_rise - cross_12_2_rise
print delay_12_2_rise
let size_12_2_fall = abs(i(vprobe_12_2_fall))
meas tran cross_12_2_fall when v(te_12_2_fall)=0.6 rise=1
meas tran before_12_2_fall find size_12_2_fall at=50p
meas tran after_12_2_fall find size_12_2_fall at=9.266667e-09
let level_12_2_fall = 0.5 * before_12_2_fall
meas tran last_12_2_fall when size_12_2_fall=$&level_12_2_fall fall=last
let delay_12_2_fall = last_12_2_fall - cross_12_2_fall
print delay_12_2_fall
let size_12_3_rise = abs(i(vprobe_12_3_rise))
meas tran cross_12_3_rise when v(te_12_3_rise)=0.6 rise=1
meas tran before_12_3_rise find size_12_3_rise at=50p
meas tran after_12_3_rise find size_12_3_rise at=9.266667e-09
let level_12_3_rise = 0.5 * before_12_3_rise
meas tran last_12_3_rise when size_12_3_rise=$&level_12_3_rise fall=last
let delay_12_3_rise = last_12_3_rise - cross_12_3_rise
print delay_12_3_rise
let size_12_3_fall = abs(i(vprobe_12_3_fall))
meas tran cross_12_3_fall when v(te_12_3_fall)=0.6 rise=1
meas tran before_12_3_fall find size_12_3_fall at=50p
meas tran after_12_3_fall find size_12_3_fall at=9.266667e-09
let level_12_3_fall = 0.5 * before_12_3_fall
meas tran last_12_3_fall when size_12_3_fall=$&level_12_3_fall fall=last
let delay_12_3_fall = last_12_3_fall - cross_12_3_fall
print delay_12_3_fall
let size_12_4_rise = abs(i(vprobe_12_4_rise))
meas tran cross_12_4_rise when v(te_12_4_rise)=0.6 rise=1
meas tran before_12_4_rise find size_12_4_rise at=50p
meas tran after_12_4_rise find size_12_4_rise at=9.266667e-09
let level_12_4_rise = 0.5 * before_12_4_rise
meas tran last_12_4_rise when size_12_4_rise=$&level_12_4_rise fall=last
let delay_12_4_rise = last_12_4_rise - cross_12_4_rise
print delay_12_4_rise
let size_12_4_fall = abs(i(vprobe_12_4_fall))
meas tran cross_12_4_fall when v(te_12_4_fall)=0.6 rise=1
meas tran before_12_4_fall find size_12_4_fall at=50p
meas tran after_12_4_fall find size_12_4_fall at=9.266667e-09
let level_12_4_fall = 0.5 * before_12_4_fall
meas tran last_12_4_fall when size_12_4_fall=$&level_12_4_fall fall=last
let delay_12_4_fall = last_12_4_fall - cross_12_4_fall
print delay_12_4_fall
let size_12_5_rise = abs(i(vprobe_12_5_rise))
meas tran cross_12_5_rise when v(te_12_5_rise)=0.6 rise=1
meas tran before_12_5_rise find size_12_5_rise at=50p
meas tran after_12_5_rise find size_12_5_rise at=9.266667e-09
let level_12_5_rise = 0.5 * before_12_5_rise
meas tran last_12_5_rise when size_12_5_rise=$&level_12_5_rise fall=last
let delay_12_5_rise = last_12_5_rise - cross_12_5_rise
print delay_12_5_rise
let size_12_5_fall = abs(i(vprobe_12_5_fall))
meas tran cross_12_5_fall when v(te_12_5_fall)=0.6 rise=1
meas tran before_12_5_fall find size_12_5_fall at=50p
meas tran after_12_5_fall find size_12_5_fall at=9.266667e-09
let level_12_5_fall = 0.5 * before_12_5_fall
meas tran last_12_5_fall when size_12_5_fall=$&level_12_5_fall fall=last
let delay_12_5_fall = last_12_5_fall - cross_12_5_fall
print delay_12_5_fall
let size_12_6_rise = abs(i(vprobe_12_6_rise))
meas tran cross_12_6_rise when v(te_12_6_rise)=0.6 rise=1
meas tran before_12_6_rise find size_12_6_rise at=50p
meas tran after_12_6_rise find size_12_6_rise at=9.266667e-09
let level_12_6_rise = 0.5 * before_12_6_rise
meas tran last_12_6_rise when size_12_6_rise=$&level_12_6_rise fall=last
let delay_12_6_rise = last_12_6_rise - cross_12_6_rise
print delay_12_6_rise
let size_12_6_fall = abs(i(vprobe_12_6_fall))
meas tran cross_12_6_fall when v(te_12_6_fall)=0.6 rise=1
meas tran before_12_6_fall find size_12_6_fall at=50p
meas tran after_12_6_fall find size_12_6_fall at=9.266667e-09
let level_12_6_fall = 0.5 * before_12_6_fall
meas tran last_12_6_fall when size_12_6_fall=$&level_12_6_fall fall=last
let delay_12_6_fall = last_12_6_fall - cross_12_6_fall
print delay_12_6_fall
.endc
.end
