# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# a slow input into inv_1 whose receiver, a second inv_1, drives 0.75 of its max_capacitance
name = "slow_heavy_inv_1"
corner = "tt_025C_1v20"
transition_ps = 2925.0
load_ff = 3.0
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
cell = "sky130_fd_sc_hd__mux2i_1"
instance = "stage3"
input = "A1"
output = "Y"

[[stage.states]]
A0 = false
S = true

[[stage.states]]
A0 = true
S = true
