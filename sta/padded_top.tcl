# padded_top timing and power against written pad libraries
# AMPEL_LIBERTY holds the library files, separated by spaces; AMPEL_NETLIST and
# AMPEL_SDC default to the case in tests/cases.
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [expr {[info exists ::env(AMPEL_NETLIST)] ? $::env(AMPEL_NETLIST) : "$root/tests/cases/padded_top.v"}]
set sdc [expr {[info exists ::env(AMPEL_SDC)] ? $::env(AMPEL_SDC) : "$root/tests/cases/padded_top.sdc"}]

foreach library $::env(AMPEL_LIBERTY) {
  read_liberty $library
}
read_verilog $netlist
link_design padded_top
read_sdc $sdc

puts "== report_checks"
report_checks -path_delay min_max -fields {slew cap input_pins}
puts "== report_power"
report_power -digits 6
puts "== end"
