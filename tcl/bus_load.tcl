# sta 3.1.0 passes no arguments to its command file, so the library comes from LIBERTY and the input transition from
# SLEW, in the library's time unit
if {![info exists env(LIBERTY)] || $env(LIBERTY) eq ""} {
  puts stderr "bus_load.tcl: set LIBERTY to the Liberty file to read"
  exit 1
}
set liberty $env(LIBERTY)
set slew 0.1
if {[info exists env(SLEW)] && $env(SLEW) ne ""} {
  set slew $env(SLEW)
}
set netlist [file normalize [file join [file dirname [info script]] .. designs bus.v]]
puts "liberty $liberty"
puts "netlist $netlist"
puts "input transition $slew"

read_liberty $liberty

# Two drivers on the bus, and then one. u0 and u1 are the same cell, so the load that OpenSTA counts on the single
# driver's net is the load outside u0 on the bus.
foreach design {bus bus_one} {
  # linking a design drops the netlist that was read, so each reads it again
  read_verilog $netlist
  link_design $design
  puts "design $design"

  # no wire load and no parasitics, so the net holds the pins alone
  set_input_transition $slew [all_inputs]
  set_load 0 [get_ports y]
  report_net -digits 6 bus
  report_dcalc -from u0/A -to u0/Z -digits 6
}
