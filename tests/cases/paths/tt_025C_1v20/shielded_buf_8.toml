# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# buf_8 into a line of 5 kohm and 40 fF with two more buf_8 inputs tapped along it
name = "shielded_buf_8"
corner = "tt_025C_1v20"
transition_ps = 244.0
load_ff = 5.0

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

[[receiver]]
cell = "sky130_fd_sc_hd__buf_8"
instance = "fanout1_1"
pin = "A"
net = "n1"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__buf_8"
instance = "fanout1_2"
pin = "A"
net = "n1"

[receiver.side]
