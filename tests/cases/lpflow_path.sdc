# the kit's second input transition (ns), the output loads (pF) and the side states under which the isolation cells
# pass data
set_input_transition 0.0230506 [all_inputs]
set_load 0.005 [get_ports d_out]
set_load 0.005 [get_ports iso_out]
set_case_analysis 1 [get_ports sleep_b]
set_case_analysis 0 [get_ports sleep]
set_case_analysis 0 [get_ports iso_sleep]
