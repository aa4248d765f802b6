# Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
# inv_1 stages on nets of 10 aF of wire, each driving four inv_1 inputs that drive 0.1 fF each, the path ending on those inputs
set_input_transition 0.02 [get_ports in]
set_load 0 [get_ports out]
