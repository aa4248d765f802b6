* FO4 chain of {cell}: a second simulation of the FO4 delay that sets each corner's maximum transition
.lib "{models}" {process}
.temp {temp}
.option method=gear reltol=1e-4 klu

* CELL
{subcircuit}

* CHAIN
* Stages n1 to n5 each drive the next stage and three more inputs, so every stage sees a fanout of four.
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0 100p 0 200p {vdd} 4n {vdd} 4.1n 0)
x1 in 0 0 vdd vdd n1 {cell}
x2 n1 0 0 vdd vdd n2 {cell}
x3 n2 0 0 vdd vdd n3 {cell}
x4 n3 0 0 vdd vdd n4 {cell}
x5 n4 0 0 vdd vdd n5 {cell}
x6 n5 0 0 vdd vdd n6 {cell}
xf1a n1 0 0 vdd vdd f1a {cell}
xf1b n1 0 0 vdd vdd f1b {cell}
xf1c n1 0 0 vdd vdd f1c {cell}
xf2a n2 0 0 vdd vdd f2a {cell}
xf2b n2 0 0 vdd vdd f2b {cell}
xf2c n2 0 0 vdd vdd f2c {cell}
xf3a n3 0 0 vdd vdd f3a {cell}
xf3b n3 0 0 vdd vdd f3b {cell}
xf3c n3 0 0 vdd vdd f3c {cell}
xf4a n4 0 0 vdd vdd f4a {cell}
xf4b n4 0 0 vdd vdd f4b {cell}
xf4c n4 0 0 vdd vdd f4c {cell}
xf5a n5 0 0 vdd vdd f5a {cell}
xf5b n5 0 0 vdd vdd f5b {cell}
xf5c n5 0 0 vdd vdd f5c {cell}

.control
set ngbehavior=hsa
tran 1p 8n 0 1p
* stage x3, from n2 to n3, on both edges
meas tran rise_delay trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1
meas tran fall_delay trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1
quit
.endc
.end
