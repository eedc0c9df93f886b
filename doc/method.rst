Characterisation and Liberty
============================

One job covers one library, cell, hook and corner, and simulates the netlist that the hook step wrote for that hook, ``build/netlists/LIB/HOOK/CELL.spice``. The nominal netlist is the extracted one as it is, and the hooked ones are described in ``doc/hooks.rst``. A job runs in its own folder, ``build/work/characterise/LIB/HOOK/CORNER/CELL/``, as one ngspice process in pipe mode with one thread. The process loads the kit's combined device models once and then receives one control block after another, so the grid can grow between blocks without a second model load. The deck templates are in ``decks/``.

=============== ==========================================================
template        content
=============== ==========================================================
``cell.sp``     models, the hooked devices for a hooked job, the cell, supplies, one source per input, one capacitor per output
``edge.sp``     one transient with its measurements
``leakage.sp``  one operating point with the supply power
=============== ==========================================================

Conventions
-----------

Thresholds, the slew derate and the units are read with liberty-parser from the header of the shipped library of the same family at ``tt_025C_1v80``. They hold for all four corners.

============================ ======= ======
convention                   hd      hdll
============================ ======= ======
input and output thresholds  50 %    50 %
lower slew threshold         20 %    20 %
upper slew threshold         80 %    80 %
slew derate                  1.0     0.75
============================ ======= ======

An input edge is a straight ramp whose threshold-to-threshold time is the table's slew times the slew derate. Its whole swing therefore lasts the slew times the derate over 0.6. Delay runs from the input's 50 % crossing to the output's. Transition is the output's 20 % to 80 % time divided by the slew derate.

Measurements
------------

Each transient starts from the operating point of the state before the edge and runs until the output has settled. Its first length is the input ramp plus six 20 % to 80 % times of the output, estimated from the runs already made on that arc. A run whose output ends more than 1 % of the supply away from its rail is run again with twice the length, at most four times, and then fails the job. The largest time step is a fiftieth of the run with ``reltol=1e-5``.

============================= ===============================================================
figure                        definition
============================= ===============================================================
input capacitance             charge drawn from the input's source over the whole run, divided by the supply, at the middle slew of the grid into the lightest load; the largest over side states, rising and falling inputs apart
internal energy               energy from VPWR over the run, less the mean leakage over the run, less C times the square of the supply on a rising output
leakage                       power from VPWR in each input state, at a gmin of 1e-15 S, because the default 1e-12 S on every node would outweigh the devices' own leakage
============================= ===============================================================

VPB is tied to VPWR and VNB to VGND through zero-volt sources, so VPWR's source carries all the current of the upper rail.

Grid
----

The project's own index values come from ``cells.toml``. Slews run geometrically over eight points from 10 ps to the maximum transition of 1.5 ns. Loads run geometrically over seven points from 0.5 fF to the heaviest load, which is the load at which the slowest output edge on the fastest input reaches the maximum transition. The heaviest load is found by a secant search of at most eight steps to 1 % and is written as ``max_capacitance``.

Interpolation between neighbours must not miss a direct run by more than half the arc bound of the locked limits. In each of at most three rounds, every point halfway along one axis is run, and the axis gets a new index value where linear interpolation misses. The centre of every cell of the final table is then run. A centre beyond half the bound is recorded in the table file as loose. A centre beyond the whole bound is recorded as a miss, and the Liberty step leaves that cell out of the library. An axis of more than sixteen values stops the job.

A hooked job does not grow its own grid. It takes the nominal job's index values at the same corner and runs the centre check on them, as ``doc/hooks.rst`` describes.

An arc whose output depends on other inputs is run in every sensitising state of those inputs. Its table holds the slowest state at each point, and the table file records which state that was.

Liberty
-------

The library ``mostrain_LIB_HOOK__CORNER`` keeps the kit's cell names. Its header repeats the conventions above and the corner's process, voltage and temperature. Every cell names the driver waveform ``mostrain_ramp``, whose ``normalized_driver_waveform`` states the straight ramp that was simulated at each slew, so that readers that build their own input edges drive the same ramp.

==================== =========================================================
attribute            source
==================== =========================================================
``area``             the cell's placement boundary (GDS layer 236/0) in the kit GDS
pin capacitance      rise and fall as measured, and their mean
``max_transition``   the last slew of the grid, on inputs
``max_capacitance``  the heaviest load of a nominal job, on outputs; a hooked job reads it from its own table
``function``         ``cells.toml``
timing tables        the characterised tables, with the axes of their output
``internal_power``   the internal energy tables of each arc
``leakage_power``    one group per input state, and their mean as ``cell_leakage_power``
==================== =========================================================

Failures
--------

A job stops with one line naming the cause when the extracted netlist is missing or has other ports than the cell's pins and supplies, when a header lacks a convention or states one that cannot be read, when ngspice prints an error or stops, when a measurement is missing after the widenings, or when the heaviest-load search or the grid does not close within its counts. Results are written whole or not at all, so a failed job leaves the earlier table and library in place.
