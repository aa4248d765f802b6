# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# inv_1 stages on nets of 10 aF of wire, each driving six inv_1 inputs whose outputs carry the idle 1 fF, the path ending on those inputs
name = "receivers_six_inv_1"
corner = "tt_025C_1v20"
transition_ps = 50.0
load_ff = 0.0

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
instance = "fanout1_4"
pin = "A"
net = "n1"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout1_5"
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

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout2_4"
pin = "A"
net = "n2"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout2_5"
pin = "A"
net = "n2"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout3_1"
pin = "A"
net = "out"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout3_2"
pin = "A"
net = "out"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout3_3"
pin = "A"
net = "out"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout3_4"
pin = "A"
net = "out"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout3_5"
pin = "A"
net = "out"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout3_6"
pin = "A"
net = "out"

[receiver.side]
