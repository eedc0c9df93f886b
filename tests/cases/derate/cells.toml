# Two libraries of one cell, so that the derate tests can place a finger table in each.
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
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
header = "tt_025C_1v80"
shipped = { tt_025 = "tt_025C_1v80" }

[library.hdll]
prefix = "sky130_fd_sc_hdll"
gds = "$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"
netlist = "$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"
liberty = "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"
header = "tt_025C_1v80"
shipped = { tt_025 = "tt_025C_1v80" }

[cell.inv_8]
inputs = ["A"]
outputs = { Y = "!A" }
