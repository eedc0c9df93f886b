Paths
=====

The path level times three small designs twice, by OpenSTA on the written Liberty and by ngspice on the netlists that the libraries were characterised from. ``mostrain paths`` maps every design onto every written library that holds its cells, and times the worst paths of each nominal library. It is the last timing step of ``mostrain run`` and runs alone as ``make paths``. Everything it writes lies under ``build/paths/HOOK/CORNER/LIB/DESIGN/``, and its summary is ``build/paths/paths.json`` with the report ``build/report/paths.md``.

Designs
-------

``designs/designs.toml`` names each design's top module, Verilog, constraints, clock, mapping method and the cells that a library must hold for it.

======== ======================================================================= ========= ========
design   content                                                                 clock     mapping
======== ======================================================================= ========= ========
six      a registered datapath of 21 dfrtp_1 with their reset from a port: a      ``clk``   ABC
         bitwise equality compare on xnor2_1, an inverted rotate on mux2i_1, an
         a2bb2oi_1 term on four distinct nets, inv_8 on nine loads, and two
         einvp_2 instantiated by name that hand over an internal bus under
         registered enables
pair     a chain of xnor2_1 and inv_8 between ports                               virtual   techmap
bus      two einvp_2 instantiated by name that hand a net over to inv_8 between   virtual   techmap
         ports, the first enabled and the second disabled by case analysis, so
         that the three-state stage sets the path's delay
======== ======================================================================= ========= ========

No instance of any design has two pins on one net, since a cell that switches two inputs at once is not what NLDM describes, and no function needs a constant or a bare AND or OR. Every combinational net carries ``keep``. The constraints set the clock's transition equal to its port's input transition, a transition on every input, an input and output delay of zero and 5 fF on every output. They leave einvp_2's disable edges out of every data path (``set_false_path -fall_through`` on TE), since a disable ends in high impedance, which no ngspice crossing times, and ``mostrain disable`` judges those tables. The bus design holds its enables at constants by ``set_case_analysis`` instead.

Mapping
-------

``tcl/map.tcl`` runs Yosys's ``synth -noabc`` and ``dfflibmap -liberty`` on the written library, and then maps the combinational logic in one of two ways.

* ABC (the six-cell design) takes a gate library made from the written library's ``function`` and ``area`` attributes, and the script ``tcl/map.abc``. ABC's mapper stops unless its library holds both constants, a buffer and a two-input AND, which none of the six functions gives on distinct nets, so the gate library also declares these as coverage gates with an area of 100000 (design review RD1). ABC's default script and ``map -a`` placed coverage gates or restructured the kept functions. ``&nf`` maps each kept function onto its one cell.
* ``techmap`` (the pair and the bus designs) replaces each of Yosys's own gates by the library's cell of the same function, matched by truth table. ABC cancelled the two inverters of the pair's chain through the xnor2_1 between them and left one inv_8 driving nothing.

einvp_2 is instantiated by name in the RTL and renamed to the library's cell after mapping, since Yosys drops the enable of a behavioural three-state driver (design review DR4). The step fails when Yosys stops or warns, when a generic cell, a constant, an ``assign``, a buffer or a coverage gate remains, when a cell of the design is missing or is not in the library, when an instance has two pins on one net, or when an output drives nothing. The one warning allowed is Yosys's "multiple conflicting drivers" on a net that three-state outputs alone drive.

Timing
------

``tcl/paths.tcl`` reads one library, the mapped netlist and the constraints, and runs the calls that the step writes for it. Each report stands between two marker lines, and the step fails on any OpenSTA warning or error, on a line outside a report and on a line within one that it cannot read.

=================== ===============================================================================================
call                reports
=================== ===============================================================================================
``worst``           ``report_checks -path_group`` of the design's clock, the worst 10 paths to distinct endpoints
``stage``           ``report_dcalc`` of one stage, from which the arc of the stage's input and output edges is taken
``net``             ``report_net`` of the net that a stage drives, with every pin on it
``deck``            ``write_path_spice`` of one path, with a stub file made from each netlist's own ``.subckt`` line
``timed``           ``report_checks`` of one path picked by its pins and edges, for the kit's library
=================== ===============================================================================================

A path is picked by ``-rise_from`` or ``-fall_from`` its start, ``-rise_through`` or ``-fall_through`` every pin on it and ``-rise_to`` or ``-fall_to`` its end. OpenSTA 3.1.0's ``write_path_spice`` stops with a segmentation fault on a path through einvp_2 TE to Z, so a path through a three-state enable is decked from OpenSTA's stage list alone. For every other path, the stages of OpenSTA's deck must equal those of its report.

Where the kit ships a library at the corner (tt_025, and tt_100 for hd), the same mapped netlist is timed again along the same paths with the kit's library. That library is read by OpenSTA alone, and nothing of it enters the project's tables.

Decks
-----

The step writes its own deck for each path from OpenSTA's report and nets, and corrects what ``write_path_spice`` writes.

* Each instance is a subcircuit of its own, made from the netlist of the library's variant under the instance's name. In this release every instance of a cell takes the derates that the cell has alone, so its subcircuit equals the cell's netlist.
* Each stage's side inputs are held at the levels of the side state that the arc's table kept at the entry nearest to OpenSTA's slew and to its load, on each axis alone (design review R4). A side input of the path's own cell keeps its level, and a copy of its cell with that pin alone on the net keeps the load that the pin puts there.
* The launching flip-flop's reset is released, and a first clock edge stores its old state. D then moves to the level that the arc keeps, and the launching edge follows.
* A path from a port is driven by the ramp that the library declares in its ``normalized_driver_waveform``, at OpenSTA's slew. OpenSTA's own deck builds its ramp from the thresholds alone (design review DR10).
* Every pin on each net of the path is present as the cell it is, including the capturing pin, the other driver of a bus with its enable off, and a port's load as a capacitor. The driving pin is not added again, since its cell holds it (design review RD5). A three-state output on the path is enabled by its kept state.
* An output that a three-state enable drives is held at its old level through 1 mS until the launch, as the enable tables hold it.
* Net resistors are 10 mΩ, since the 0.1 mΩ of OpenSTA's deck makes ngspice's operating point singular. The clock is an ideal source on the launching pin, as OpenSTA's clock is ideal.

The largest time step of 2 ps is small against every stage. The deck of the worst hd path at tt_025, run once more at commit 27b19d4 with a largest step of 1 ps and of 0.5 ps, moved the path and every stage alone and in the path by 0.04 ps at most, and took 11, 19 and 29 s.

The deck also holds each stage alone: the same instance driven by the library's ramp at the input slew of ``report_dcalc``, into a capacitor of its load, with the side inputs at the kept levels. A three-state driver's tables are indexed by the whole load on its net, its own capacitance with the driver off included, as OpenSTA counts it (``doc/method.rst``, Three-state outputs), so its stage alone runs at OpenSTA's load less that capacitance, the load outside the cell. This run stands in for ``signoff``'s own runs of those tables, which take each index value as the load outside the cell.

========================= =========== ==============================================================================
parameter                 value       use
========================= =========== ==============================================================================
paths per design          10          worst paths to distinct endpoints in each nominal library
``NET_OHMS``              10 mΩ       each net resistor
``STEP``                  2 ps        largest time step
``LEAD``                  0.2 ns      first edge of the run
``SETTLE``                1 ns        least time from the storing clock edge to the launch; 1.5 path delays where longer
run length                            the launch, two path delays and 0.3 ns
``HOLD_SIEMENS``          1 mS        hold of an enabled output before the launch, the enable tables' own, let go over 0.1 ns
========================= =========== ==============================================================================

Runs
----

Each path and all its stages alone are one ngspice process with one thread, loading the parts of the kit's library section that the cells use, as the characterisation decks load them (design review RD2). The path's delay runs from the launching pin's input threshold to the endpoint's output threshold, as OpenSTA's arrival is defined. A stage's delay runs from its input's threshold to its output's. A crossing that ngspice does not find within the run fails the step.

Checks
------

The two bounds are accuracy gates. A miss fails the step, and therefore ``mostrain run`` and CI, and never stands on the pending list.

======================= ======================================================= ===========================
figure                  against                                                 bound
======================= ======================================================= ===========================
whole path in ngspice   OpenSTA's arrival less the start's                      10 %
each stage alone        ``report_dcalc`` of the stage's arc                     5 % or 2 ps
each stage in the path  ``report_dcalc``                                        reported
kit's library           the written library's arrival                           reported
======================= ======================================================= ===========================

A stage in the path moves against ``report_dcalc`` because its input is the real waveform of the stage before and not a ramp, so in-path stage differences are reported and never gated.

SDF
---

For every timed library, ``tcl/sdf.tcl`` writes the design's SDF with ``write_sdf -digits 6``, and a fresh OpenSTA session reads it back with ``read_sdf`` and times the same worst paths again, pin by pin and edge by edge. Any warning in either session fails the step. A path that is among the worst only after reading is timed from the library by a third session. Every difference in a path's arrival must be named by a cause, and the step fails on one that is not.

==================================================== ==========================================================================
cause                                                what OpenSTA does
==================================================== ==========================================================================
split-sense arc                                      writes one IOPATH per timing group of a pin pair, such as xnor2_1 A to Y, and ``read_sdf`` applies the last line to both senses
check read back as the max field                     reads a hold check back as its max field under on-chip-variation analysis
figures rounded to the SDF's last digit              1 fs a point at 6 digits
==================================================== ==========================================================================

One IOPATH figure, that of the slowest combinational stage of the worst path, is compared with ``report_dcalc`` of the same arc and edge, within one unit of the SDF's last digit. einvp_2's disable arcs are written as one IOPATH with two triples and stay unannotated.

Against the plan
----------------

The plan of the path level rests on a probe of the CI build of commit 9a997b8. These of its facts came out otherwise on the runs of this release.

* ABC's mapper stopped without either constant or without the buffer as well as without the two-input AND, so the gate library declares all four coverage gates.
* OpenSTA writes a split-sense arc as one IOPATH per timing group, not as one IOPATH, and ``read_sdf`` applies the last of them to both senses. The figure read back is that of the negative_unate group, which is faster for some edges: hd xnor2_1 B falling to Y falling goes from 134.0 to 58.8 ps at tt_025, and the two paths through it arrive 75.1 ps earlier after reading.
* Hold checks come back as the max field, which moves hold times alone and no max arrival. Among the 10 worst hold paths of each library, which all start at ports, no hold time moved.
* A six-cell path with its stages alone took 6.8 to 13.6 s of one core in the main job of commit 27b19d4, against 16 to 25 s in the probe, which loaded the kit's whole library section.

In an OpenSTA session run by hand at commit 27b19d4 on the main job's hd nominal library at tt_025, ``write_path_spice`` stopped with a segmentation fault (exit 139) on the enable path of ``designs/bus.v``, as the probe found. The SDF figures are from the main job's path step at commit a9ea8cb, whose report is ``reports/paths.md``.
