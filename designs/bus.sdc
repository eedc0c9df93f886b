create_clock -name virtual -period 10

set_input_transition 0.1 [all_inputs]
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]

# u0 drives the bus and u1 stands off, so that the path is the one through u0's A
set_case_analysis 1 [get_ports te0]
set_case_analysis 0 [get_ports te1]
