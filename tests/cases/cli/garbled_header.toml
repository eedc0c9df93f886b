# The hd library of cells.toml with a shipped header that is not Liberty.
# The header path is relative to the repository, where mostrain is run.
characterised = ["inv_8"]
hooked = []

[grid]
fastest_ns = 0.01
max_transition_ns = 1.5
lightest_pf = 0.0005
slews = 8
loads = 7

[library.hd]
prefix = "sky130_fd_sc_hd"
gds = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "tests/cases/headers/{corner}"
header = "not_liberty.lib"
shipped = { tt_025 = "not_liberty.lib" }

[cell.inv_8]
inputs = ["A"]
outputs = { Y = "!A" }
