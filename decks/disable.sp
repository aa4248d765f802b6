* UPTIC disable bench at {corner}: three-state outputs tied to VDD/2 through {sense} ohm, {count} cases
* Each case is its own instance. An output's offset from VDD/2 is the driver's current times the sense resistor.
.lib "{models}" {process}
.temp {temp}
.option method=gear reltol=1e-4 klu

* CELLS
{subcircuits}

* SUPPLIES
vsupply supply 0 {vdd}
vhalf half 0 {half}

* CASES
{cases}

.control
tran {step} {stop} 0 {step}
{measures}
.endc
.end
