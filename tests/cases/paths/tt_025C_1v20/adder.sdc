# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# fa_1 carry into the sum input of a second fa_1, whose sum has both senses
set_input_transition 0.244 [get_ports in]
set_load 0.003 [get_ports out]
