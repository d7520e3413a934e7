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

# activity of each pad pin, on the instance
foreach {pin pin_density duty} $activities {
  set_power_activity -pins [get_pins $instance/$pin] -density $pin_density -duty $duty
}

sta::set_debug power 2
puts "ampel-run sta-power"
report_power -instances [get_cells $instance] -digits 6
