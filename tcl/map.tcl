# yosys -c passes no arguments to its script, so every input comes from the environment. VERILOG is a list of files
# read in order, METHOD abc or techmap, THREE_STATE the library's full name of einvp_2 and NETLIST the mapped netlist to
# write.
foreach name {VERILOG TOP LIBERTY GENLIB ABC_SCRIPT TECHMAP METHOD THREE_STATE NETLIST} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "map.tcl: set $name"
    exit 1
  }
}

foreach file $env(VERILOG) {
  yosys read_verilog $file
}
yosys hierarchy -top $env(TOP)
yosys synth -noabc -top $env(TOP)

# flip-flops
yosys dfflibmap -liberty $env(LIBERTY)

# ABC's default script and map -a place the coverage gates or restructure the kept functions, while &nf maps each
# kept function onto its one cell. ABC still cancels two inverters of a chain through an xnor2_1 between them, so a
# design of Yosys's own gates alone is mapped by techmap, one gate to one cell.
if {$env(METHOD) eq "abc"} {
  yosys abc -genlib $env(GENLIB) -script $env(ABC_SCRIPT)
} elseif {$env(METHOD) eq "techmap"} {
  yosys techmap -map $env(TECHMAP)
} else {
  puts stderr "map.tcl: METHOD $env(METHOD) is neither abc nor techmap"
  exit 1
}
yosys opt_clean

# einvp_2 is instantiated by name, since Yosys drops the enable of a behavioural three-state driver
yosys chtype -map einvp_2 $env(THREE_STATE)

yosys stat
yosys write_verilog -noattr $env(NETLIST)
