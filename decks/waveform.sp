* UPTIC driver waveform from an inv_1 chain at {corner}
* Every stage drives the next and three more inputs, so each sees a fanout of four; the third stage's output n3 is read.
{models}
.option method=gear reltol=1e-4 klu

* CELL
{subcircuit}

* SUPPLY AND INPUT
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0 1 0)

* CHAIN
{stages}

.end
