# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# inv_1 stages each driving four inv_1 inputs on a nearly lumped net
set_input_transition 0.244 [get_ports in]
set_load 0.007 [get_ports out]
