# Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
# 10 fF at each driver pin, then 3 kohm to 0.5 fF and 3 kohm to 40 fF at the receiver, after every stage
set_input_transition 0.1 [get_ports in]
set_load 0 [get_ports out]
