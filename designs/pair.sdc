create_clock -name virtual -period 10

set_input_transition 0.35 [all_inputs]
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]
