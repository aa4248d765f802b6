# Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
name = "line12_mux2i_1"
corner = "tt_025C_1v20"
net = "n1"
transition_ps = 169.0

[driver]
cell = "sky130_fd_sc_hd__mux2i_1"
instance = "driver"
input = "A0"
output = "Y"

[driver.side]
A1 = true
S = false

[[receiver]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "load1"
pin = "A"

[receiver.side]
B = true
