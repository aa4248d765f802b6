# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# o311ai_1 into a line whose off-path inv_1 drives 0.75 of its max_capacitance, and buf_8 into 0.75 of its own
set_input_transition 0.244 [get_ports in]
set_load 0.814225 [get_ports out]
