set_input_transition 0.1 [get_ports in]
set_load 0.002 [get_ports out]

# Enable held on
set_case_analysis 0 [get_ports enable_b]
