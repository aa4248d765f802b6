# Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
name = "mesh_buf_8"
corner = "tt_025C_1v20"
net = "n1"
transition_ps = 169.0

[driver]
cell = "sky130_fd_sc_hd__buf_8"
instance = "driver"
input = "A"
output = "X"

[driver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "load1"
pin = "A"

[receiver.side]
