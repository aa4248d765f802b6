# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# fa_1 carry into the sum input of a second fa_1, whose sum has both senses
name = "adder"
corner = "tt_025C_1v20"
transition_ps = 244.0
load_ff = 3.0

[[stage]]
cell = "sky130_fd_sc_hd__fa_1"
instance = "stage1"
input = "A"
output = "COUT"

[[stage.states]]
B = false
CIN = true

[[stage.states]]
B = true
CIN = false

[[stage]]
cell = "sky130_fd_sc_hd__fa_1"
instance = "stage2"
input = "CIN"
output = "SUM"

[[stage.states]]
A = false
B = false

[[stage.states]]
A = false
B = true

[[stage.states]]
A = true
B = false

[[stage.states]]
A = true
B = true

[[stage]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "stage3"
input = "A"
output = "Y"

[[stage.states]]
B = true

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout2_1"
pin = "A"
net = "n2"

[receiver.side]
