create_clock -name virtual -period 10

set_input_transition 0.1 [all_inputs]
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]

# the enable arc alone: the data input and the disable edge are left out
set_false_path -from [get_ports a0]
set_false_path -fall_through [get_pins u0/TE]
