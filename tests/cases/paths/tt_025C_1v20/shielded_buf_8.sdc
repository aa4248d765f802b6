# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# buf_8 into a line of 5 kohm and 40 fF with two more buf_8 inputs tapped along it
set_input_transition 0.244 [get_ports in]
set_load 0.005 [get_ports out]
