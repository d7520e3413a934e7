# padded_top with gpio_ovtv2: pad-side and core-side signals against one virtual clock
create_clock -name virtual -period 500
set_input_delay 2 -clock virtual [get_ports pad]
set_input_transition 1 [get_ports pad]
set_input_delay 5 -clock virtual [get_ports {out oe_n inp_dis enable_h hold_n}]
set_output_delay 5 -clock virtual [get_ports {in in_h}]
set_load 1 [get_ports {in in_h}]
set_load 5 [get_ports pad]
