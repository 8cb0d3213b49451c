create_clock -name E -period 4 [get_ports E]
set_clock_transition 0.05 [get_clocks E]

set_input_delay 1.5 -clock E [get_ports {A0 B0 A1 B1 A2 B2 A3 B3 B C}]
set_input_transition 0.2 [get_ports {A0 B0 A1 B1 A2 B2 A3 B3 B C}]
set_output_delay 1 -clock E [get_ports {carry_n Q QB}]
set_load 0.01 [get_ports {carry_n Q QB}]
