# Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
# ebufn_2 enabled with 0.5 fF of wire and one inv_1 input on Z, the case of design review R1
set_input_transition 0.1 [get_ports in]
set_load 0.002 [get_ports out]
