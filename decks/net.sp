* UPTIC net case {case} at {corner}
* Each point sets the input ramp, the reduced net and the Ceff capacitor again in full before its analysis.
{models}
.option method=gear reltol=1e-4 klu

* CELLS
{subcircuits}

* SUPPLY AND INPUT
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0 1 0)

* DRIVER INTO THE NET AND ITS RECEIVERS
{tree}

* DRIVER INTO THE REDUCED NET
{pi}

* DRIVER INTO ONE CAPACITOR OF CEFF
{ceff}
cceff ceff 0 1e-15

.end
