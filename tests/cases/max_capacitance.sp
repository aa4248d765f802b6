* {cell} at {load} F: a second simulation of max_capacitance, outside UPTIC's engine
.lib "{models}" {process}
.temp {temp}
.option method=gear reltol=1e-4 klu

* CELL
{subcircuit}
xdut a 0 0 vdd vdd y {cell}
vvdd vdd 0 {vdd}
cload y 0 {load}

* INPUT
* An edge of the driver waveform rises from 100 ps and falls again from {fall_start} s.
va a 0 pwl({input})

.control
set ngbehavior=hsa
tran {step} {stop} 0 {step}
meas tran fall_start_time when v(y)={upper} fall=1
meas tran fall_end_time when v(y)={lower} fall=1
meas tran rise_start_time when v(y)={lower} rise=1
meas tran rise_end_time when v(y)={upper} rise=1
let fall_transition = fall_end_time - fall_start_time
let rise_transition = rise_end_time - rise_start_time
print fall_transition rise_transition
quit
.endc
.end
