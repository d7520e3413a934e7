# padded_top read against written pad libraries, every pad port checked
# AMPEL_LIBERTY holds the library files, separated by spaces; AMPEL_NETLIST
# defaults to the case in tests/cases.
yosys -import
set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [expr {[info exists ::env(AMPEL_NETLIST)] ? $::env(AMPEL_NETLIST) : "$root/tests/cases/padded_top.v"}]

foreach library $::env(AMPEL_LIBERTY) {
  read_liberty -lib $library
}
read_verilog $netlist
hierarchy -check -top padded_top
check -assert
puts "== end"
