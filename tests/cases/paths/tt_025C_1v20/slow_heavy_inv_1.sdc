# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# a slow input into inv_1 whose receiver, a second inv_1, drives 0.75 of its max_capacitance
set_input_transition 2.925 [get_ports in]
set_load 0.003 [get_ports out]
