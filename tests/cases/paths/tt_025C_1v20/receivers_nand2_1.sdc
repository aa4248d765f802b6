# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# nand2_1 stages on nets of 10 aF of wire, the path ending on one inv_1 input that drives 0.1 fF
set_input_transition 0.1 [get_ports in]
set_load 0 [get_ports out]
