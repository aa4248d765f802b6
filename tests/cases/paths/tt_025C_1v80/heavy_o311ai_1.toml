# Written by uptic paths generate at tt_025C_1v80; regenerate with that command, do not edit.
# o311ai_1 into a line whose off-path inv_1 drives 0.75 of its max_capacitance, and buf_8 into 0.75 of its own
name = "heavy_o311ai_1"
corner = "tt_025C_1v80"
transition_ps = 75.0
load_ff = 841.115

[[stage]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "stage1"
input = "B"
output = "Y"

[[stage.states]]
A = true

[[stage]]
cell = "sky130_fd_sc_hd__o311ai_1"
instance = "stage2"
input = "A1"
output = "Y"

[[stage.states]]
A2 = false
A3 = false
B1 = true
C1 = true

[[stage]]
cell = "sky130_fd_sc_hd__buf_8"
instance = "stage3"
input = "A"
output = "X"

[[stage.states]]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "fanout2_1"
pin = "A"
net = "n2"
load_ff = 92.326

[receiver.side]
