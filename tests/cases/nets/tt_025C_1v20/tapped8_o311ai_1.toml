# Written by uptic nets generate --seed 1 at tt_025C_1v20; regenerate with that command, do not edit.
name = "tapped8_o311ai_1"
corner = "tt_025C_1v20"
net = "n1"
transition_ps = 169.0

[driver]
cell = "sky130_fd_sc_hd__o311ai_1"
instance = "driver"
input = "A1"
output = "Y"

[driver.side]
A2 = false
A3 = false
B1 = true
C1 = true

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "load1"
pin = "A"

[receiver.side]

[[receiver]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "load2"
pin = "A"

[receiver.side]
B = true

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "load3"
pin = "A"

[receiver.side]
