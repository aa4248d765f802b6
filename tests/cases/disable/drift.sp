* The planned second method for disable delays against the library's probe method: ebufn_2, tt, 25 C,
* TE_B rising over a 10 ps input transition (a 16.7 ps ramp from 0 to VDD), at 1.8 V and 1.2 V.
* Probe: Z held at VDD/2 by a 0 V source; the disable time runs from the TE_B 50% crossing until the
* current into that source has last fallen to 10% of its value before the edge.
* Drift: Z floats on 5 fF at its driven level, with 1 uA pulling it towards the other rail. The drift's
* slope between 10% and 20% of VDD away from the level before the edge is extrapolated back to that
* level, and the disable time runs from the TE_B 50% crossing to that start.
* Run from a folder that links the kit's libs.tech/combined/sky130.lib.spice and
* libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice under those names: ngspice -b drift.sp
* It prints probe_S_E, drift_S_E and late_S_E (drift minus probe) in seconds and kick_S_E, the largest
* step of Z away from its driven level within 900 ps of the edge, in volts. S is the supply (18, 12),
* E rise for Z leaving a driven low (A low) and fall for Z leaving a driven high (A high).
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
* probe, A=0
vap_18_rise ap_18_rise 0 0.0
vtep_18_rise tep_18_rise 0 pwl(0 0 100p 0 116.667p 1.8)
xp_18_rise ap_18_rise tep_18_rise 0 0 supply18 supply18 zp_18_rise sky130_fd_sc_hd__ebufn_2
vprobe_18_rise zp_18_rise half18 0
* drift, A=0
vad_18_rise ad_18_rise 0 0.0
vted_18_rise ted_18_rise 0 pwl(0 0 100p 0 116.667p 1.8)
xd_18_rise ad_18_rise ted_18_rise 0 0 supply18 supply18 zd_18_rise sky130_fd_sc_hd__ebufn_2
cload_18_rise zd_18_rise 0 5f
isource_18_rise 0 zd_18_rise 1u
* probe, A=1
vap_18_fall ap_18_fall 0 1.8
vtep_18_fall tep_18_fall 0 pwl(0 0 100p 0 116.667p 1.8)
xp_18_fall ap_18_fall tep_18_fall 0 0 supply18 supply18 zp_18_fall sky130_fd_sc_hd__ebufn_2
vprobe_18_fall zp_18_fall half18 0
* drift, A=1
vad_18_fall ad_18_fall 0 1.8
vted_18_fall ted_18_fall 0 pwl(0 0 100p 0 116.667p 1.8)
xd_18_fall ad_18_fall ted_18_fall 0 0 supply18 supply18 zd_18_fall sky130_fd_sc_hd__ebufn_2
cload_18_fall zd_18_fall 0 5f
isink_18_fall zd_18_fall 0 1u

* CASES AT 1.2 V
* probe, A=0
vap_12_rise ap_12_rise 0 0.0
vtep_12_rise tep_12_rise 0 pwl(0 0 100p 0 116.667p 1.2)
xp_12_rise ap_12_rise tep_12_rise 0 0 supply12 supply12 zp_12_rise sky130_fd_sc_hd__ebufn_2
vprobe_12_rise zp_12_rise half12 0
* drift, A=0
vad_12_rise ad_12_rise 0 0.0
vted_12_rise ted_12_rise 0 pwl(0 0 100p 0 116.667p 1.2)
xd_12_rise ad_12_rise ted_12_rise 0 0 supply12 supply12 zd_12_rise sky130_fd_sc_hd__ebufn_2
cload_12_rise zd_12_rise 0 5f
isource_12_rise 0 zd_12_rise 1u
* probe, A=1
vap_12_fall ap_12_fall 0 1.2
vtep_12_fall tep_12_fall 0 pwl(0 0 100p 0 116.667p 1.2)
xp_12_fall ap_12_fall tep_12_fall 0 0 supply12 supply12 zp_12_fall sky130_fd_sc_hd__ebufn_2
vprobe_12_fall zp_12_fall half12 0
* drift, A=1
vad_12_fall ad_12_fall 0 1.2
vted_12_fall ted_12_fall 0 pwl(0 0 100p 0 116.667p 1.2)
xd_12_fall ad_12_fall ted_12_fall 0 0 supply12 supply12 zd_12_fall sky130_fd_sc_hd__ebufn_2
cload_12_fall zd_12_fall 0 5f
isink_12_fall zd_12_fall 0 1u

.control
set num_threads=1
tran 0.25p 8n 0 0.25p
meas tran cross_18_rise when v(tep_18_rise)=0.9 rise=1
let size_18_rise = abs(i(vprobe_18_rise))
meas tran before_18_rise find size_18_rise at=50p
let level_18_rise = 0.1 * before_18_rise
meas tran last_18_rise when size_18_rise=$&level_18_rise fall=last
meas tran driven_18_rise find v(zd_18_rise) at=50p
let near_18_rise = driven_18_rise + 0.18
let far_18_rise = driven_18_rise + 0.36
meas tran near_time_18_rise when v(zd_18_rise)=$&near_18_rise rise=1
meas tran far_time_18_rise when v(zd_18_rise)=$&far_18_rise rise=1
let probe_18_rise = last_18_rise - cross_18_rise
let drift_18_rise = 2 * near_time_18_rise - far_time_18_rise - cross_18_rise
let late_18_rise = drift_18_rise - probe_18_rise
meas tran peak_18_rise min v(zd_18_rise) from=100p to=1n
let kick_18_rise = driven_18_rise - peak_18_rise
print probe_18_rise drift_18_rise late_18_rise kick_18_rise
meas tran cross_18_fall when v(tep_18_fall)=0.9 rise=1
let size_18_fall = abs(i(vprobe_18_fall))
meas tran before_18_fall find size_18_fall at=50p
let level_18_fall = 0.1 * before_18_fall
meas tran last_18_fall when size_18_fall=$&level_18_fall fall=last
meas tran driven_18_fall find v(zd_18_fall) at=50p
let near_18_fall = driven_18_fall - 0.18
let far_18_fall = driven_18_fall - 0.36
meas tran near_time_18_fall when v(zd_18_fall)=$&near_18_fall fall=1
meas tran far_time_18_fall when v(zd_18_fall)=$&far_18_fall fall=1
let probe_18_fall = last_18_fall - cross_18_fall
let drift_18_fall = 2 * near_time_18_fall - far_time_18_fall - cross_18_fall
let late_18_fall = drift_18_fall - probe_18_fall
meas tran peak_18_fall max v(zd_18_fall) from=100p to=1n
let kick_18_fall = peak_18_fall - driven_18_fall
print probe_18_fall drift_18_fall late_18_fall kick_18_fall
meas tran cross_12_rise when v(tep_12_rise)=0.6 rise=1
let size_12_rise = abs(i(vprobe_12_rise))
meas tran before_12_rise find size_12_rise at=50p
let level_12_rise = 0.1 * before_12_rise
meas tran last_12_rise when size_12_rise=$&level_12_rise fall=last
meas tran driven_12_rise find v(zd_12_rise) at=50p
let near_12_rise = driven_12_rise + 0.12
let far_12_rise = driven_12_rise + 0.24
meas tran near_time_12_rise when v(zd_12_rise)=$&near_12_rise rise=1
meas tran far_time_12_rise when v(zd_12_rise)=$&far_12_rise rise=1
let probe_12_rise = last_12_rise - cross_12_rise
let drift_12_rise = 2 * near_time_12_rise - far_time_12_rise - cross_12_rise
let late_12_rise = drift_12_rise - probe_12_rise
meas tran peak_12_rise min v(zd_12_rise) from=100p to=1n
let kick_12_rise = driven_12_rise - peak_12_rise
print probe_12_rise drift_12_rise late_12_rise kick_12_rise
meas tran cross_12_fall when v(tep_12_fall)=0.6 rise=1
let size_12_fall = abs(i(vprobe_12_fall))
meas tran before_12_fall find size_12_fall at=50p
let level_12_fall = 0.1 * before_12_fall
meas tran last_12_fall when size_12_fall=$&level_12_fall fall=last
meas tran driven_12_fall find v(zd_12_fall) at=50p
let near_12_fall = driven_12_fall - 0.12
let far_12_fall = driven_12_fall - 0.24
meas tran near_time_12_fall when v(zd_12_fall)=$&near_12_fall fall=1
meas tran far_time_12_fall when v(zd_12_fall)=$&far_12_fall fall=1
let probe_12_fall = last_12_fall - cross_12_fall
let drift_12_fall = 2 * near_time_12_fall - far_time_12_fall - cross_12_fall
let late_12_fall = drift_12_fall - probe_12_fall
meas tran peak_12_fall max v(zd_12_fall) from=100p to=1n
let kick_12_fall = peak_12_fall - driven_12_fall
print probe_12_fall drift_12_fall late_12_fall kick_12_fall
.endc
.end
