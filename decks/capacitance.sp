* UPTIC capacitance fixtures at {corner} with the {process} models at {temp} C
* An input's fixture drives the pin with the driver waveform, and a three-state output's fixture
* charges it through 10 kohm from a step. A current-controlled source copies the source's current
* into an integrator capacitor, whose change in voltage is the charge.
{models}
.temp {temp}
.option method=gear reltol=1e-4 klu

* CELLS
{subcircuits}

* SUPPLY
vpower vdd 0 {vdd}

* FIXTURES
{fixtures}

* ANALYSIS
* The integrators take the current by the same integration formula as the cells' charges, so the
* charge is kept whatever the time step. Integrating the stored current afterwards with .meas
* integ gave 1.895 fF for a plain 2 fF capacitor with a 10 ps step limit.
.tran {time_step} {stop}
{saves}
{measures}

.end
