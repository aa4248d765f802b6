* UPTIC driver current of {cell} at {corner}
* Each point sets the input ramp and the held output level again in full before its analysis.
{models}
.option method=gear reltol=1e-4 klu

* CELLS
{subcircuits}

* SUPPLY, INPUT AND HELD OUTPUT
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0 1 0)
vout out 0 pwl(0 0 1 0)

* DRIVER
{driver}

.end
