* UPTIC bench for {cell} with the {process} models at {temp} C
* Each point sets every source, load and pull below again in full before its analysis.
.lib "{models}" {process}
.temp {temp}
.option method=gear reltol=1e-4 klu

* CELL
{subcircuit}
xdut {ports} {cell}

* SUPPLIES
{supplies}

* INPUTS
{inputs}

* OUTPUTS
{outputs}{holds}

* BREAKPOINTS
* Pulse trains on nodes of their own; their corners put time points where the second pass needs them.
vbreak_lead break_lead 0 pulse(0 1 1 1 1 1 1 1)
rbreak_lead break_lead 0 1k
vbreak_edge break_edge 0 pulse(0 1 1 1 1 1 1 1)
rbreak_edge break_edge 0 1k

.end
