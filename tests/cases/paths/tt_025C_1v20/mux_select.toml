# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# mux2i_1 into a tree of three loads, then a mux2i_1 select input, which has both senses
name = "mux_select"
corner = "tt_025C_1v20"
transition_ps = 244.0
load_ff = 3.0

[[stage]]
cell = "sky130_fd_sc_hd__mux2i_1"
instance = "stage1"
input = "A0"
output = "Y"

[[stage.states]]
A1 = false
S = false

[[stage.states]]
A1 = true
S = false

[[stage]]
cell = "sky130_fd_sc_hd__mux2i_1"
instance = "stage2"
input = "S"
output = "Y"

[[stage.states]]
A0 = false
A1 = true

[[stage.states]]
A0 = true
A1 = false

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage3"
input = "A"
output = "Y"

[[stage.states]]

[[receiver]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "fanout1_1"
pin = "A"
net = "n1"

[receiver.side]
B = true

[[receiver]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "fanout1_2"
pin = "A"
net = "n1"

[receiver.side]
B = true
