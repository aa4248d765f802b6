# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# 2 fF at each driver pin, then four segments of 1 kohm to 1, 1, 1 and 40 fF, after every stage
name = "resistive_inv_1"
corner = "tt_025C_1v20"
transition_ps = 50.0
load_ff = 0.0
receiver = []

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage1"
input = "A"
output = "Y"

[[stage.states]]

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage2"
input = "A"
output = "Y"

[[stage.states]]

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage3"
input = "A"
output = "Y"

[[stage.states]]
