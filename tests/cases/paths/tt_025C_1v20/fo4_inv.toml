# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# inv_1 stages each driving four inv_1 inputs on a nearly lumped net
name = "fo4_inv"
corner = "tt_025C_1v20"
transition_ps = 244.0
load_ff = 7.0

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

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout1_1"
pin = "A"
net = "n1"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout1_2"
pin = "A"
net = "n1"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout1_3"
pin = "A"
net = "n1"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout2_1"
pin = "A"
net = "n2"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout2_2"
pin = "A"
net = "n2"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout2_3"
pin = "A"
net = "n2"

[receiver.side]
