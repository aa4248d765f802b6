# ebufn_2 at light load

We keep this path case for design review row R1. OpenSTA adds the capacitance of ebufn_2's own Z pin, about 2.75 fF, to the net, so on this net of 0.5 fF of wire and one inv_1 input that pin is more than half of the load. The ebufn_2 stage of the paths bench therefore shows whether the three-state tables are indexed by the total load including Z's pin, as the architecture's section "Output pin capacitance and the load index" requires, and are read at the right place.
