create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

set_input_transition 0.1 [get_ports {a[*] b[*] s t en[*] rst_n}]
set_input_delay 0 -clock clk [get_ports {a[*] b[*] s t en[*]}]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# A disable ends in high impedance, which no ngspice crossing times. The disable check judges these edges.
set_false_path -fall_through [get_pins {drive0/TE drive1/TE}]
