# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# nand2_1 stages on nets of 10 aF of wire, each driving one more inv_1 input and the last two, every inv_1 driving 0.1 fF, the path ending on those inputs
set_input_transition 0.05 [get_ports in]
set_load 0 [get_ports out]
