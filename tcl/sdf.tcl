# sta 3.1.0 passes no arguments to its command file, so every input comes from the environment. PATHS holds one path a
# line, as the path type and then each pin with its edge.
foreach name {MODE LIBERTY NETLIST TOP CONSTRAINTS CLOCK COUNT SDF DIGITS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "sdf.tcl: set $name"
    exit 1
  }
}
set mode $env(MODE)
set clock $env(CLOCK)
set count $env(COUNT)
set sdf $env(SDF)
set digits $env(DIGITS)
if {[lsearch -exact {write read library} $mode] < 0} {
  puts stderr "sdf.tcl: MODE is $mode, not write, read or library"
  exit 1
}
if {$mode ne "write" && (![info exists env(PATHS)] || $env(PATHS) eq "")} {
  puts stderr "sdf.tcl: set PATHS in $mode mode"
  exit 1
}

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)
read_sdc $env(CONSTRAINTS)
puts "section units"
report_units

proc point {name} {
  if {[string first / $name] < 0} {
    return [get_ports $name]
  }
  return [get_pins $name]
}

proc worst {} {
  global clock count digits
  foreach type {max min} {
    puts "section paths $type"
    report_checks -path_delay $type -path_group $clock -group_path_count $count -endpoint_path_count 1 \
      -format full -fields {input_pins} -digits $digits
  }
}

proc listed {file} {
  global clock digits
  set stream [open $file]
  set number 0
  while {[gets $stream line] >= 0} {
    incr number
    set steps [lrange $line 1 end]
    set arguments [list -path_delay [lindex $line 0] -path_group $clock]
    set last [expr {[llength $steps] / 2 - 1}]
    for {set index 0} {$index <= $last} {incr index} {
      set edge [lindex $steps [expr {2 * $index + 1}]]
      if {$index == 0} {
        set option from
      } elseif {$index == $last} {
        set option to
      } else {
        set option through
      }
      lappend arguments -${edge}_$option [point [lindex $steps [expr {2 * $index}]]]
    }
    puts "section path $number"
    report_checks {*}$arguments -format full -fields {input_pins} -digits $digits
  }
  close $stream
}

if {$mode eq "write"} {
  worst

  # every stage of the worst path, for the hand check
  set path [lindex [find_timing_paths -path_delay max -path_group $clock -group_path_count 1 -endpoint_path_count 1] 0]
  set previous ""
  foreach step [get_property $path points] {
    set pin [get_full_name [get_property $step pin]]
    if {$previous ne "" && [string first / $pin] >= 0 && [file dirname $previous] eq [file dirname $pin]} {
      puts "section dcalc $previous $pin"
      report_dcalc -from $previous -to $pin -max -digits $digits
    }
    set previous $pin
  }

  write_sdf -digits $digits -no_timestamp -no_version $sdf
  puts "section written"
} elseif {$mode eq "read"} {
  # a fresh process, so every annotated figure comes from the SDF
  read_sdf $sdf
  puts "section unannotated"
  report_annotated_delay -report_unannotated
  report_annotated_check -report_unannotated
  worst
  listed $env(PATHS)
} else {
  # paths that only reading the SDF made worst, timed from the library
  listed $env(PATHS)
}
puts "section end"
