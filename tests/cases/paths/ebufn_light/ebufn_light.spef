// A test input written for the path tests, with short wires and small lumped capacitances, not an extraction.
*SPEF "IEEE 1481-1998"
*DESIGN "ebufn_light"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
enable_b I
out O

*D_NET in 0.2
*CONN
*P in I
*I first:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 in 0.1
2 first:A 0.1
*RES
1 in first:A 5
*END

*D_NET enable_b 0.2
*CONN
*P enable_b I
*I buffer:TE_B I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 enable_b 0.1
2 buffer:TE_B 0.1
*RES
1 enable_b buffer:TE_B 5
*END

*D_NET buffer_input 0.4
*CONN
*I first:Y O *D sky130_fd_sc_hd__inv_1
*I buffer:A I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 first:Y 0.2
2 buffer:A 0.2
*RES
1 first:Y buffer:A 5
*END

*D_NET buffer_output 0.5
*CONN
*I buffer:Z O *D sky130_fd_sc_hd__ebufn_2
*I last:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 buffer:Z 0.25
2 last:A 0.25
*RES
1 buffer:Z last:A 5
*END

*D_NET out 0.2
*CONN
*I last:Y O *D sky130_fd_sc_hd__inv_1
*P out O
*CAP
1 last:Y 0.1
2 out 0.1
*RES
1 last:Y out 5
*END
