# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# mux2i_1 into a tree of three loads, then a mux2i_1 select input, which has both senses
set_input_transition 0.244 [get_ports in]
set_load 0.003 [get_ports out]
