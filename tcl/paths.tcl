# sta 3.1.0 passes no arguments to its command file, so every input comes from the environment. REQUESTS names a file
# of calls to the procedures below, which the path step writes.
foreach name {LIBERTY NETLIST TOP CONSTRAINTS REQUESTS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "paths.tcl: set $name"
    exit 1
  }
}

# Each report is printed between two marker lines, so that the path step can tell every line of the output apart.
proc marked {name body} {
  puts "mostrain begin $name"
  uplevel 1 $body
  puts "mostrain end $name"
}

proc worst {clock count} {
  marked worst {
    report_checks -path_group $clock -group_path_count $count -endpoint_path_count 1 -format full \
      -fields {slew cap input_pins} -digits 6
  }
}

proc timed {name arguments} {
  marked "timed $name" {
    report_checks {*}$arguments -format full -fields {slew cap input_pins} -digits 6
  }
}

proc stage {name from to} {
  marked "stage $name" {
    report_dcalc -from $from -to $to -digits 6
  }
}

# the net on a pin, or the net of a top-level port, which carries the port's name
proc net {name pin} {
  set pins [get_pins -quiet $pin]
  if {[llength $pins] == 1} {
    set found [get_full_name [get_nets -of_objects $pins]]
  } else {
    set found [get_full_name [get_nets $pin]]
  }
  marked "net $name" {
    report_net -digits 6 $found
  }
}

# The path step rewrites every include of the deck, so the stub file stands in for the model file too.
proc deck {name arguments file stubs} {
  marked "deck $name" {
    write_path_spice -path_args $arguments -spice_file $file -lib_subckt_file $stubs -model_file $stubs \
      -power VPWR -ground VGND -simulator ngspice
  }
}

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)
read_sdc $env(CONSTRAINTS)
source $env(REQUESTS)
