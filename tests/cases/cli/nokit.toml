# A cell table whose one library is a kit that does not exist.
characterised = ["inv_8"]
hooked = []

[grid]
fastest_ns = 0.01
max_transition_ns = 1.5
lightest_pf = 0.0005
slews = 8
loads = 7

[library.nokit]
prefix = "nokit"
gds = "$PDK_ROOT/nokit/gds/nokit.gds"
netlist = "$PDK_ROOT/nokit/spice/nokit.spice"
liberty = "$PDK_ROOT/nokit/lib/nokit__{corner}.lib"
header = "tt_025C_1v80"
shipped = { tt_025 = "tt_025C_1v80" }

[cell.inv_8]
inputs = ["A"]
outputs = { Y = "!A" }
