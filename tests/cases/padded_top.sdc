# padded_top: pad-side and core-side signals against one virtual clock
create_clock -name virtual -period 500
set_input_delay 2 -clock virtual [get_ports {reset_pad gpio_pad}]
set_input_transition 1 [get_ports {reset_pad gpio_pad}]
set_input_delay 5 -clock virtual [get_ports {gpio_out gpio_oe_n gpio_inp_dis gpio_slow gpio_enable_h gpio_hold_n}]
set_output_delay 5 -clock virtual [get_ports {reset_n gpio_in gpio_in_h}]
set_load 1 [get_ports {reset_n gpio_in gpio_in_h}]
set_load 5 [get_ports gpio_pad]
