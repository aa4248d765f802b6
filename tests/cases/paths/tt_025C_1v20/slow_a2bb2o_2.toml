# Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.
# an input near the slow end of the transition axis into a2bb2o_2 and a tree of four loads
name = "slow_a2bb2o_2"
corner = "tt_025C_1v20"
transition_ps = 2925.0
load_ff = 3.0

[[stage]]
cell = "sky130_fd_sc_hd__a2bb2o_2"
instance = "stage1"
input = "A1_N"
output = "X"

[[stage.states]]
A2_N = false
B1 = false
B2 = false

[[stage.states]]
A2_N = false
B1 = false
B2 = true

[[stage.states]]
A2_N = false
B1 = true
B2 = false

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage2"
input = "A"
output = "Y"

[[stage.states]]

[[stage]]
cell = "sky130_fd_sc_hd__o311ai_1"
instance = "stage3"
input = "A1"
output = "Y"

[[stage.states]]
A2 = false
A3 = false
B1 = true
C1 = true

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
