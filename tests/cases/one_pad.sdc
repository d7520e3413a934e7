# One pad: PAD driven at 2 ns after a virtual clock, XRES_H_N loaded with 1 pF
create_clock -name virtual -period 500
set_input_delay 2 -clock virtual [get_ports pad]
set_input_transition 1 [get_ports pad]
set_output_delay 5 -clock virtual [get_ports xres_n]
set_load 1 [get_ports xres_n]
