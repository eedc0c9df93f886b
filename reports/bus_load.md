# The load that OpenSTA counts on a three-state bus

Two einvp_2 drive the net `bus` into one inv_8 (`designs/bus.v`, module `bus`). OpenSTA counts the pin capacitance of both drivers' Z and of inv_8's A on that net, where only the other driver's Z and inv_8's A lie outside the driving cell. The module `bus_one` holds one einvp_2 into the same inv_8. Both einvp_2 are the same cell, so the load that OpenSTA counts there is the load outside u0 on the bus, and `report_dcalc` there reads the table at that load.

The run is `tcl/bus_load.tcl` at commit 23a8a75, with OpenSTA 3.1.0, on the hd nominal library at tt_025 of the main job, written by `mostrain liberty` at the same commit. Its command was

    env LIBERTY=build/lib/hd/nominal/mostrain_hd_nominal__tt_025.lib sta -no_init -no_splash -exit tcl/bus_load.tcl

with a 0.1 ns transition on every input port, no wire load and no parasitics. OpenSTA printed no warning and no error. The kit's own library at tt_025C_1v80 ran through the same script for comparison. Its index values already hold Z's own capacitance.

| library | Z edge | u0/Z (fF) | u2/A (fF) | counted on `bus` (fF) | outside u0 (fF) |
|---|---|---:|---:|---:|---:|
| mostrain hd nominal tt_025 | fall | 4.273 | 19.146 | 27.693 | 23.419 |
| mostrain hd nominal tt_025 | rise | 4.828 | 19.146 | 28.803 | 23.975 |
| kit tt_025C_1v80 | fall | 2.437 | 16.840 | 21.714 | 19.277 |
| kit tt_025C_1v80 | rise | 2.437 | 18.467 | 23.341 | 20.904 |

| library | arc of u0 | at the counted load (ps) | at the load outside u0 (ps) | OpenSTA slower by |
|---|---|---:|---:|---:|
| mostrain hd nominal tt_025 | A rising to Z falling | 121.905 | 110.379 | 10.44 % |
| mostrain hd nominal tt_025 | A falling to Z rising | 295.380 | 256.890 | 14.98 % |

The project's tables are indexed by the load outside the cell, as `signoff` simulates them, so OpenSTA reads a three-state driver slow by its table's slope times Z's own capacitance with the driver off. The kit's index values start at 0.5 fF plus Z's capacitance, so the load that OpenSTA counts is the one that the kit's tables mean, and its delays are left out of the second table.
