# The load that OpenSTA counts on a three-state bus

Two einvp_2 drive the net `bus` into one inv_8 (`designs/bus.v`, module `bus`). OpenSTA counts the pin capacitance of both drivers' Z and of inv_8's A on that net, where only the other driver's Z and inv_8's A lie outside the driving cell. The module `bus_one` holds one einvp_2 into the same inv_8. Both einvp_2 are the same cell, so the load that OpenSTA counts there is the load outside u0 on the bus.

The run is `tcl/bus_load.tcl` with OpenSTA 3.1.0 on the hd nominal library at tt_025 of the main job, written by `mostrain liberty` at commit a9ea8cb. Its command was

    env LIBERTY=build/lib/hd/nominal/mostrain_hd_nominal__tt_025.lib sta -no_init -no_splash -exit tcl/bus_load.tcl

with a 0.1 ns transition on every input port, no wire load and no parasitics. OpenSTA printed no warning and no error. The kit's own library at tt_025C_1v80 ran through the same script for comparison.

| library | Z edge | u0/Z (fF) | u2/A (fF) | counted on `bus` (fF) | outside u0 (fF) |
|---|---|---:|---:|---:|---:|
| mostrain hd nominal tt_025 | fall | 4.273 | 19.146 | 27.693 | 23.419 |
| mostrain hd nominal tt_025 | rise | 4.828 | 19.146 | 28.803 | 23.975 |
| kit tt_025C_1v80 | fall | 2.437 | 16.840 | 21.714 | 19.277 |
| kit tt_025C_1v80 | rise | 2.437 | 18.467 | 23.341 | 20.904 |

Z's delay, transition and energy tables are indexed by the whole load on the net, Z's own capacitance with the driver off included, so `report_dcalc` at the counted load reads the entry that was run at the load outside u0. The library that commit 63ccc8a wrote from the same tables, indexed by the load outside the cell, gave 121.905 and 295.380 ps at the counted load on `bus`, and 110.379 and 256.890 ps on `bus_one`, where the counted load is the load outside u0 on `bus`.

| library | arc of u0 | `bus` (ps) | `bus_one` (ps) | library of 63ccc8a on `bus_one` (ps) |
|---|---|---:|---:|---:|
| mostrain hd nominal tt_025 | A rising to Z falling | 110.379 | 98.770 | 110.379 |
| mostrain hd nominal tt_025 | A falling to Z rising | 256.891 | 218.315 | 256.890 |
| kit tt_025C_1v80 | A rising to Z falling | 107.228 | 99.470 | none |
| kit tt_025C_1v80 | A falling to Z rising | 229.430 | 210.116 | none |

The kit's index values start at 0.5 fF plus Z's capacitance, so the load that OpenSTA counts is the one that the kit's tables mean as well.
