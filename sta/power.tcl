# Power of one pad in OpenSTA

read_liberty $library
read_verilog $verilog
link_design $top
set_cmd_units -time ns -capacitance pF

# board loads and input slews
foreach {port load} $loads {
  set_load $load [get_ports $port]
}
foreach {port slew} $slews {
  set_input_transition $slew [get_ports $port]
}

# Set the default input density to the toggle rate: where the pad pin is the
# related pin of another pin's groups, OpenSTA 3.1.0 reads its toggle rate
# from the top-level inout port, which takes this default (0.1 per ns unset).
set_power_activity -input -density $density -duty 0.5

# activity of each pad pin, on the instance
foreach {pin pin_density duty} $activities {
  set_power_activity -pins [get_pins $instance/$pin] -density $pin_density -duty $duty
}

sta::set_debug power 2
puts "ampel-run sta-power"
report_power -instances [get_cells $instance] -digits 6
