# Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
name = "tapped10_ebufn_2"
corner = "tt_025C_1v20"
net = "n1"
transition_ps = 169.0

[driver]
cell = "sky130_fd_sc_hd__ebufn_2"
instance = "driver"
input = "A"
output = "Z"

[driver.side]
TE_B = false

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "load1"
pin = "A"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__buf_8"
instance = "load2"
pin = "A"

[receiver.side]
