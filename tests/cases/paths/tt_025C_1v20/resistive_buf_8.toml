# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# 10 fF at each driver pin, then 3 kohm to 0.5 fF and 3 kohm to 40 fF at the receiver, after every stage
name = "resistive_buf_8"
corner = "tt_025C_1v20"
transition_ps = 100.0
load_ff = 0.0
receiver = []

[[stage]]
cell = "sky130_fd_sc_hd__buf_8"
instance = "stage1"
input = "A"
output = "X"

[[stage.states]]

[[stage]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "stage2"
input = "A"
output = "Y"

[[stage.states]]
B = true

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage3"
input = "A"
output = "Y"

[[stage.states]]
