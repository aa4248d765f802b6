# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# 2 fF at each driver pin, then four segments of 1 kohm to 1, 1, 1 and 40 fF, after every stage
set_input_transition 0.05 [get_ports in]
set_load 0 [get_ports out]
