* UPTIC path case {case} at {corner}
* Each point sets the input ramp and every side input again before its analysis.
{models}
.option method=gear reltol=1e-4 klu

* CELLS
{subcircuits}

* SUPPLY, INPUT AND SIDE INPUTS
vvdd vdd 0 {vdd}
vin {input} 0 pwl(0 0 1 0)
{sides}

* NETS
{nets}

* INSTANCES
{instances}

* OUTPUT LOAD
cload {output} 0 {load}

.end
