# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# an input near the slow end of the transition axis into a2bb2o_2 and a tree of four loads
set_input_transition 2.925 [get_ports in]
set_load 0.003 [get_ports out]
