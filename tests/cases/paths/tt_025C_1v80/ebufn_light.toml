# Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
# ebufn_2 enabled with 0.5 fF of wire and one inv_1 input on Z, the case of design review R1
name = "ebufn_light"
corner = "tt_025C_1v80"
transition_ps = 100.0
load_ff = 2.0
receiver = []

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage1"
input = "A"
output = "Y"

[[stage.states]]

[[stage]]
cell = "sky130_fd_sc_hd__ebufn_2"
instance = "stage2"
input = "A"
output = "Z"

[[stage.states]]
TE_B = false

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage3"
input = "A"
output = "Y"

[[stage.states]]
