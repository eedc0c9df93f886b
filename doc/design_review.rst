Design review findings
======================

The plan was reviewed twice before it was built and twice when it was revised for cost. The first review's findings are DR1 to DR11, the cases of the second review, which were found by reading alone, are R1 to R4, those of the review of the cost revision are RC1 to RC5, those of the review of the second cost revision are RB1 to RB4, and those of the review of the path plan are RD1 to RD5. Cases found on the built libraries are RE1 on. Each row states the failing case in short, the fix that the design now carries, and the test or run that covers it. A row whose part is not built yet names the part that will carry its test and the row of ``signoff/pending`` that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The derate audit failed a correct build, because on slow input edges a weaker pull-up lets a fall arc finish early and the delvto hook slows a rise beyond its calibrated loss, and some fall delays there are negative.
     - high
     - The audit judges each arc at the entry where the output stage sets the delay (smallest slew, largest load), never on a delay under 2 ps. Slow-slew entries are study results.
     - ``tests/test_audit.py`` holds a case just inside and just past each bound, delays under 2 ps and a negative delay. Every build runs ``mostrain audit`` on every hooked cell of both libraries for all three hooks, and ``test_the_clean_build_passes_the_audit`` asserts on the built tables that every arc passes but the listed misses of design review R3, which are all fall arcs. Faults F1 and F2 are caught in every hooked configuration. The slow-slew entries are study figures in ``reports/hooks.md``.
   * - DR2
     - The audit took the derated device type from the derate file, which the NMOS fault rewrites, so the fault passed.
     - high
     - The device class comes from the finger's own type. The measure step takes it from the n-well and the join step checks it against the extracted device name.
     - The audit takes the class from the finger table and fails where the extracted model disagrees. ``tests/test_audit.py`` shows that a derate table calling a PMOS finger nmos changes nothing. Fault F2 rewrites the derate table and is caught on inv_8 A to Y fall in every hooked configuration.
   * - DR3
     - Yosys cannot map onto the six cells with ``abc -liberty``, because none is a buffer.
     - high
     - ``abc -g`` to generic gates, a techmap onto the six cells and ``dfflibmap``; mapping fails when a generic cell remains or a cell is missing. The fix was revised under RD1.
     - The map step maps the six-cell design by ABC with a gate library from the written functions and the pair design by ``techmap`` (``doc/paths.rst``, Mapping). ``tests/test_paths_map.py`` fails a mapped netlist with a tied instance, one with a generic cell left, one without einvp_2, a constant, an ``assign`` and a coverage gate, and maps both designs onto the committed sample library with Yosys. Every build maps both designs onto every written library that holds their cells, and ``tests/test_paths_flow.py`` checks that it did. In the main job of commit 27b19d4 that was 64 mappings of 32 libraries.
   * - DR4
     - Yosys drops einvp_2's enable or leaves an unmapped ``$_TBUF_``.
     - medium
     - einvp_2 is instantiated in the design, under the same failure rule as DR3.
     - ``designs/six.v`` instantiates both einvp_2 by name, and the map step renames them to the library's cell. A mapped netlist without einvp_2 fails in ``tests/test_paths_map.py``.
   * - DR5
     - The idmult replica on the finger's own nodes made the drain carry 1.9 times the current.
     - medium
     - The replica sits on voltage-controlled copies of the terminal voltages.
     - Hook playback runs in every build on each hooked finger of inv_8. ``tests/test_playback.py`` plants the replica on the finger's own nodes, and every finger then carries between 1.8 and 2.0 times its current and fails.
   * - DR6
     - The replica kept the gate-edge sidewall junction and moved Cdd by 3.4 %.
     - high
     - Every junction capacitance and saturation current of the replica's bins is zeroed, and its Cgg, Cdd and Css are shown to be zero.
     - The capacitance check runs in every build. The replica alone shows no capacitance at any device size of the six cells, and idmult equals the plain finger within 0.1 %. ``tests/test_capacitance.py`` gives the replica 0.1 fF per micrometre of overlap capacitance, and the check then fails.
   * - DR7
     - Three hooked runs under one name emptied each other's report folder, and a CI configuration would share a full one's pending key.
     - medium
     - Hooked configurations are named per hook, and the CI sample has its own configurations and locked limits.
     - The nominal CI configurations ``ci_hd_tt_025`` and ``ci_hdll`` and the hooked ``ci_hd_hooked`` and ``ci_hdll_hooked`` run in CI under their own names, the hooked ones once per hook as ``ci_LIB_hooked-HOOK``.
   * - DR8
     - A LOD fault read as an exchange of sides moves no arc under the symmetric model, and a re-sized K would hide a far-edge fault.
     - high
     - The planted fault is the far-edge reading. K is sized by its own command and read from the committed file. The labelled asymmetric finger drives its arc alone in a CI cell.
     - The labelled fingers of hd inv_8 and hdll xnor2_1 are compared with the measurement to 5 nm, with cases past the limit and with exchanged sides (``tests/test_measure.py``). The asymmetric finger is hdll xnor2_1 F10. K is sized by ``mostrain size`` and committed in ``models/derate.toml``. Under the far-edge reading F10's derate moves from 0.9657 to 0.9786 with the committed K, worked by hand from its labelled distances (SA 2.70, SB 0.37, L 0.18, D 0.18 um): the stress falls from 0.8517 to 0.2185 per um. The labelled-arc check (``mostrain labelled``) re-simulates the two arcs that F10 drives alone, hdll xnor2_1 A to Y and B to Y positive_unate rise, with hooks built from the labelled distances, and compares them with the hooked table within 1 %. On the clean main job of commit 34b4b0d its largest difference was 0.076 % under any hook. Fault F3 (``tests/faults/lod_wrong_edge.patch``) is a ``[[fault]]`` entry of ``signoff/hdll_hooked.toml`` and ``signoff/ci_hdll_hooked.toml``. Its rebuild measures hdll xnor2_1 again and remakes its derates, calibration, netlists and hooked job at tt_025 with the committed K, and the check then fails both arcs under every hook (figures under RC5).
   * - DR9
     - Nothing checked einvp_2's disable tables or Z's capacitance with the driver off.
     - medium
     - The disable delay is defined with Z held at a stated level and checked against a second simulation, and Z's capacitance against a second simulation (the definition was revised under RD3).
     - ``mostrain disable`` reads each ``three_state_disable`` table of every written library that holds einvp_2 at its middle grid point and at a point between index values on both axes and compares it with a second simulation of the project's definition, within the arc bound, and judges every row of each table for flatness along the load axis. It compares Z's ``rise_capacitance`` and ``fall_capacitance`` with a second simulation from a source of its own on Z over a 1 ns ramp, within 5 % (``doc/method.rst``, Three-state outputs). ``tests/test_disable.py`` holds cases just past each bound, a table scaled by two, one with rise and fall exchanged, exchanged capacitances, and garbled or missing libraries. The Liberty-step faults ``disable_doubled`` and ``disable_exchanged`` are ``[[fault]]`` entries of ``signoff/ci_hd_tt_025.toml``, ``signoff/hd.toml`` and ``signoff/hdll.toml``. The figures of the main job of commit 56650d9 are under RD3 (``reports/disable.md``).
   * - DR10
     - ``write_path_spice`` builds its ramp from the thresholds alone and ignores the slew derate, so an hdll deck drives a ramp 33 % slower than the table means.
     - medium
     - Every written library declares a ``normalized_driver_waveform`` for the ramp actually simulated.
     - ``tests/test_liberty.py`` checks the written hdll waveform and the characterisation deck's ramp against 0.75 times the slew. The path deck drives a path from a port with the declared ramp at OpenSTA's slew, and ``tests/test_paths_flow.py`` checks an hdll deck's ramp at 0.35 ns against 0.75 times the slew over 0.6.
   * - DR11
     - dfrtp_1 hooked in CI alone would take 80 minutes on two cores.
     - high
     - The hooked CI sample holds inv_8 and xnor2_1 only, and the decks are made faster until CI fits 30 minutes on two cores.
     - dfrtp_1 is nominal in ``signoff/ci_hd_tt_025.toml`` and hooked only in the full configurations that ``make signoff`` runs (``cells.toml``, ``[sample]``). Its runs start from the circuit of a stored state, about 0.2 s a constraint run (``doc/method.rst``, Sequential cells). In the CI run of commit e4edc5a its four nominal jobs took 1131 core-seconds, 258 to 306 s a corner on one core, and the whole CI run took 37.1 minutes on two cores. The jobs of dfrtp_1 with nominal and the three hooks took 448 to 915 s a corner on two or four cores in the main job of commit 9f905fc. These figures and the stage times are in ``reports/timing.md``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Every check takes the derate from the same code, so a wrong unit in the well term, absorbed by a re-sized K, would pass everything.
     - high
     - One labelled finger's derate, with both loss terms non-zero, is compared with a hand calculation from the declared parameters, and any PMOS derate above 1 fails.
     - ``tests/test_derate.py`` works hdll xnor2_1 F10 by hand from its labelled distances, with both terms above zero, to a derate of 0.9657252, and a PMOS derate above 1 fails the derate step.
   * - R2
     - CI times nominal paths only, and a 10 % path bound would not notice a hook left out of a path.
     - high
     - CI times a path of inv_8 and xnor2_1 for each hook and compares its change from nominal in ngspice with the change in OpenSTA.
     - Not built, and not simulated, since there are no hooks or paths yet (``mostrain:paths:hooked``).
   * - R3
     - The audit rejects correct arcs that have a derated inner stage or unequal pull-up fingers, such as xnor2_1 with B high and A falling.
     - high
     - The audit takes d from the fingers that conduct on the arc's output edge in the state that the table kept, as the conductance of that network derated over plain, and adds the shift of the inner stage that drives the output stage, measured on the inner net's own crossing in the same runs.
     - With the inner NAND's pull-up on A made 7 % narrower in place of a derate, hd xnor2_1 A falling with B high gives a Y fall delay of 466.27 ps against 461.58 ps at the audit's entry (10 ps, 68.9 fF), a move of 1.02 %, past the 0.5 % or 0.5 ps that the audit allows an output fall. The inner net a_47_47# crosses 3.20 ps later (55.86 against 52.66 ps), so the audit expects 464.78 ps and passes the arc within 2.32 ps. These figures were printed on 2026-12-20 from the same transients that ``tests/test_inner_stage.py`` runs, and the test keeps the case: it fails the arc without the inner shift and passes it with it. ``tests/test_switching.py`` and ``tests/test_audit.py`` hold a series stack and a parallel pair with unequal derates in both orders, the choice of the inner net in both orders, cases just past each bound and missing or garbled inputs. Every build audits the hooked cells. On the main job of commit 34b4b0d, 142 of the 156 arc edges of the four cells passed under the three hooks. The other 14 are fall arcs of a2bb2oi_1 A1_N and A2_N in both libraries and of hdll mux2i_1 S, positive_unate, which pass through a derated inner stage whose slower edge also slows the output stage: Y moves by up to 1.2 % more than the inner net's measured shift accounts for, against the 0.5 % that the audit allows. They stand in ``signoff/pending`` as listed misses with their figures, and the audit fails a row under which nothing fails any more.
   * - R4
     - OpenSTA's delay for an arc without ``when`` comes from the slowest side state, while a path deck may hold another state, such as a2bb2oi_1 A1_N to Y with B1 and B2 both low.
     - medium
     - The table file records which side state gave each value, and the path deck holds each stage's side inputs in that state.
     - The case holds. On hd a2bb2oi_1 at tt_025, A1_N rising into 30.4 fF at a 10 ps slew, Y rises after 407 ps with B1 and B2 low and after 563 ps with B2 high, the state that the table holds. These figures are from the transients of ``tests/test_side_states.py`` run on 2026-12-19, which keeps the case as a test. Screening keeps the state with B2 high for this arc, and the table files record the kept states (``kept_rise`` and ``kept_fall``) and which of them gave each value (``cell_rise_state`` and ``cell_fall_state``). The path deck holds each stage's side inputs in the state that its table kept at the entry nearest to OpenSTA's slew and load (``doc/paths.rst``, Decks), and ``tests/test_paths_units.py`` picks that entry on both axes and picks the table by sense. In the main job of commit 27b19d4 every stage alone of the 96 paths lay within 1.9 ps and 1.3 % of ``report_dcalc`` (``reports/paths.md``, from the same step at commit 3ce5452, which gave the same figures).

Review of the cost revision
---------------------------

After inv_8 was built, characterisation cost about four transients per written entry, and the plan was revised to screen side states, place index values and share the hooked grids. The cases of this review are RC1 to RC5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - RC1
     - Timing groups split per sense with one ``internal_power`` group per timing group put two power groups under one related pin with no ``when``, and ``signoff`` adds them, so a correct build reads about twice its energy.
     - One ``internal_power`` group per related pin, as the kit writes it, holding the energy of the state that the timing table keeps at each entry.
     - ``tests/test_liberty.py`` writes xnor2_1 with four timing groups and reads back one power group for each of A and B, and ``tests/test_tables.py`` checks that the power group of mux2i_1 S holds the slower of its two senses.
   * - RC2
     - A centre-only check passes a cell whose edges miss, since curvatures of opposite sign cancel at the centre, and the check judged each state's table instead of the written one.
     - Second differences estimate each cell's miss along each axis, edge middles are run where an estimate passes a quarter of the bound or opposite curvatures may hide a miss, new cells are checked, and the checks judge the written table.
     - ``tests/test_grid.py`` plants f = c (s² − l²), whose centre misses by nothing, and finds its edges run and judged just past a quarter of the bound and not just below it. A kink that second differences underestimate is found on its edges where the centre and the smaller estimate together pass half the bound. A gate-like surface placed from five values per axis meets half the bound at nine unseen points in every cell.
   * - RC3
     - A hooked job that adds an index value has no nominal run there, and grids placed per corner mix grid changes into the drift figures.
     - Nominal and the three hooks share identical index values, every value run for all four, and drift figures come from one fixed set of points run at every corner.
     - Nominal and the hooks of a cell run as the variants of one job, which sends every point to each of them and places and checks the grid on all their tables (``doc/method.rst``). ``tests/test_tables.py`` gives a hook a delay that bends with the slew where nominal's is straight: the hook's table needs more slews than nominal alone, and both tables come out with the same index values, every entry a run of its own. The audit and the report fail a hooked table whose index values differ from nominal's. The drift study reads the points of ``[drift]`` in ``cells.toml``, run directly at every corner, and ``tests/test_report.py`` compares one of its derates with a second simulation.
   * - RC4
     - A centre in every cell costs about 1.85 transients per entry, so targets of 1.5 and 1.3 could not be met, and the CI estimate left out fault rebuilds and tests.
     - Bounds of 2.2 (nominal) and 2.0 (hooked) transients per entry, goals that need estimates with spot checks, and an estimate that counts everything CI runs.
     - A centre is run where its estimate passes 0.18 of the bound and at a spot check in every fourth cell, and every centre is run when a spot check is more than 0.32 of the bound off its estimate (``doc/method.rst``, Grid, with the run that set both figures). ``tests/test_grid.py`` checks each rule just below and just past its figure. Every table file records its transients by purpose, its written entries and their ratio, and ``reports/cells.md`` gives them per job. The estimate in ``reports/timing.md`` counts the builds, the tests, every sign-off run and every fault's rebuild.
   * - RC5
     - The LOD fault moves hdll xnor2_1 F10 only if the declared SAREF exceeds about 0.69 um.
     - The model is never changed for the fault. If F10 does not move, another asymmetric PMOS finger that drives an arc alone is taken, or the miss is listed.
     - With the declared SAREF of 1.1 um F10 moves, so it stays the finger of F3. Its derate is 0.9657 clean and 0.9786 under the far-edge reading (the hand calculation under R1, and a flow test of ``tests/test_labelled.py`` that measures a patched copy). In ``make signoff`` on the main job of commit 34b4b0d, F3 made the A to Y arc re-simulated from the labels differ from the rebuilt table by +1.154 % (mulu0), +1.159 % (delvto) and +1.152 % (idmult) at 10 ps into 44.6 fF, against 1 %, and the B to Y arc by +1.142 to +1.146 %. Every hook's derate moves, so F3 turns the passing check into a failing one under all three. The margin is small, about 0.15 % past the bound, and lies at the heaviest load.

Review of the second cost revision
----------------------------------

The CI run of the four combinational cells took 74 minutes on two cores, and the plan was revised again: index values per related pin and output edge, jobs per corner, a smaller hooked CI sample and faster tests. The three-state and sequential rows were made concrete at the same time. The cases of this review are RB1 to RB4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - RB1
     - Recomputed from the plan's own figures, the revised CI sample with einvp_2 and dfrtp_1 came to 57 to 65 minutes on two cores, the time-step study saved nothing, and the full build was quoted in wall time.
     - The levers counted are the hooked sample in one library, grids per related pin and output edge, fault rebuilds of the entries their checks read, tests that read the build, and a nominal sample of hd's cells with inv_8 and xnor2_1 of hdll, each measured. Jobs are split per corner and run their variants side by side.
     - The CI run of commit f5a60f4 took 31.7 minutes on two cores, and its stage times are in ``reports/timing.md`` with the estimate for the design's CI sample, about 39.2 minutes. Most of the gain over the 38.4 minutes of commit e99e0af came from loading the parts of the kit's library section that the cells use, with the same figures (``doc/method.rst``, Measurements). On the main job of the same commit the entries fell by 27 % against commit 34b4b0d on the same cells, every check within half the bound. ``tests/test_tables.py`` gives two pins of mux2i_1 different curvatures and finds different index values for them and shared ones for both senses of S, ``tests/test_liberty.py`` has OpenSTA read a table with its own index values and interpolate off its grid in the last interval of both axes, and ``tests/test_rebuild.py`` shows that the fault rebuilds give the full build's entries within 0.01 %.
   * - RB2
     - A hooked CI sample of inv_8 in hd and xnor2_1 in hdll holds no library with both cells under one hook, so the hooked CI path cannot be timed.
     - The hooked CI sample is inv_8 and xnor2_1 of hdll, which carry F1, F2 and F3.
     - ``cells.toml`` (``[sample]``) and ``signoff/ci_hdll_hooked.toml``, whose three faults were caught under every hook in the CI run named under RB1. ``signoff/ci_hd_hooked.toml`` is gone. Every written library is mapped by the path step, the hooked CI libraries onto the pair design (DR3). The hooked CI path is not built yet (``mostrain:paths:hooked``).
   * - RB3
     - dfrtp_1 lost its own step study, and a step chosen on the combinational cells would fail its own bisection check.
     - dfrtp_1's step is chosen by its own figure, the bisection answers at the corners of its tables' first grid against a fine reference.
     - ``python -m mostrain.sequential_study`` bisected the corner entries of every constraint table of hd dfrtp_1 at tt_025, holds from both stored levels, under four settings against a reference at a largest step of 1 ps and reltol 1e-6 (``reports/sequential_step_hd_tt_025.md``, run at commit e4edc5a, whose local changes were documents). A largest step of 100 ps with the deck's reltol of 1e-5 kept all 44 answers within the last interval, 0.244 ps, and so did 20 ps, while 50 ps with reltol 1e-4 missed one by 0.73 ps. The constraint runs take 100 ps, and in every job the ends of one entry of every table are run again at 10 ps, which fails the job when a verdict changes (``doc/method.rst``, Sequential cells). The same study of hdll stopped where its reference run at reltol 1e-6 found its time step too small, so only hd has one. A run from the circuit of a stored state costs about 0.2 s, and the budget of dfrtp_1 is its measured jobs in ``reports/timing.md``.
   * - RB4
     - F3 was caught on the arc by 0.154 % past a 1 % bound, so a small change of options or grid could hide it.
     - The labelled-arc bound is 0.4 %.
     - ``tests/test_labelled.py`` passes differences of ±0.399 % and fails ±0.401 %. On the main job of commit e99e0af the check differed from the hooked table by at most 0.076 % clean, and under F3 by +1.158 to +1.165 % (A to Y) and +1.073 to +1.091 % (B to Y) under the three hooks (``reports/faults.md``), so both keep at least 0.32 % from the bound.


Review of the path plan
-----------------------

A probe of the path level on the CI build of commit 9a997b8 mapped a small registered design onto the written libraries and timed it. The plan for the path level was then revised, and the cases of its review are RD1 to RD5. RD3 and RD5 concern the three-state arcs and were repaired before the paths were built, and the path level is described in ``doc/paths.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - RD1
     - ABC's mapper stops without a two-input AND-capable gate, and none of the six functions gives one on distinct nets, so a six-cell library could be mapped only through a tied a2bb2oi_1, which the map step refuses.
     - The design is written from the six functions with independent inputs and no bare AND or OR. A gate library may declare tied coverage gates for ABC that must never be placed, or the logic is mapped by ``techmap`` of Yosys's own gates.
     - The six-cell design maps through ABC with coverage gates of area 100000, and a netlist that holds one fails. ABC's mapper also stopped without both constants or without the buffer, so all four are declared. The pair design maps by ``techmap``, since ABC cancelled the two inverters of its chain through the xnor2_1 between them and left an inv_8 driving nothing, which the map step now refuses. ``tests/test_paths_map.py`` holds the tied instance, the generic cell left and the missing einvp_2, and every build maps both designs (DR3).
   * - RD2
     - With one ngspice process per stage, each loading the kit's whole section, the CI path decks came to 27 to 63 core-minutes.
     - A path and its stages run in one process with the lean model load, and the number of paths per library is fixed from a measured run.
     - Each path is one ngspice process with one thread that holds the path and each of its stages alone, with the characterisation decks' model load. In the main job of commit 27b19d4 the 96 paths of the 16 nominal libraries and designs took 135 s on six cores, 663 s of processes in all, and a six-cell path of several stages took 6.8 to 13.6 s. The count of 10 paths per design and library was fixed from that run and the CI run in ``reports/timing.md``.
   * - RD3
     - The disable arc read Z's voltage against a 1 MΩ pull resistor, so its tables held 1 to 16 ns, R times all the capacitance on Z, and the disable became the worst path of any design with einvp_2. No pull resistor is both strong enough to remove that term and weak enough for the driver to hold Z at its rail.
     - Z is held at the output threshold of the edge through 10 mΩ, and the delay runs from TE at its input threshold to the last time the driver's current falls to 10 % of its value before the ramp (``doc/method.rst``, Three-state outputs). A disable's window is the same at every load of a slew.
     - ``python -m mostrain.disable_study`` ran both libraries at tt_025 at commit f7d2a6e with the output held at 10, 50 and 90 % of the swing and the delay at 10, 50 and 90 % of the current (``reports/disable_definition.md``). At 50 and 90 % of the current the rise came out negative at slow slews, down to -948 ps, and at 10 % every figure was positive. ``mostrain disable`` now compares each disable table with a second simulation of its own, an ideal source on Z, a fixed 2 ns window at a 1 ps step and the crossing taken in the direction of turning off, and judges every row of each table for flatness along the load axis, under 10 % of its largest magnitude or of 2 ps. ``tests/test_disable.py`` holds rows just inside and just past that, rows near zero, a table scaled by two and one with rise and fall exchanged. In the main job of commit 56650d9 all 256 items of the 32 libraries passed: the furthest delay lay 0.068 of the arc bound from the second simulation and the largest spread was 0.065 %. The written tables hold 12 to 41 ps for the rise and 110 to 466 ps for the fall of hd at tt_025. Beside the kit's, the median difference is 5.1 and 12.3 ps (26.3 and 11.9 %) for hd at tt_025, 3.2 and 10.4 ps at tt_100, and 4.4 and 21.4 ps for hdll at tt_025 (``reports/cells.md``). ``disable_doubled`` and ``disable_exchanged`` failed the check in the sign-off of ``signoff/hd.toml`` and ``signoff/hdll.toml`` on that main job, and the eight full configurations ended in SIGNOFF PASS.
   * - RD4
     - The worst six-cell path was a disable, on which ``write_path_spice`` crashes, and the plan let such a path stand on the pending list.
     - Disable edges are excluded from data paths with the reason written in the constraints, enable paths are decked by the project's own deck, and no timed path stands on the pending list.
     - The disable now holds tens to hundreds of picoseconds (RD3). ``designs/six.sdc`` leaves the disable edges out with ``set_false_path -fall_through`` on TE and gives the reason beside it. A path through a three-state enable is decked from OpenSTA's stage list, and ``tests/test_paths_flow.py`` runs such a path on a bus into inv_8, whose stages alone and whole path pass. No enable path is among the worst of any design. ``mostrain pending`` fails a row that names a timed path.
   * - RD5
     - OpenSTA adds a three-state driver's own Z capacitance to its net, so a stage reads slow against the table at the load outside the driver, and a deck that adds every pin that OpenSTA counts holds Z twice.
     - Z's delay, transition and energy tables are indexed by the whole load on the net, Z's own capacitance included, as OpenSTA counts it (RE2). The deck adds no driver pin twice, and the three-state stage alone runs at the load outside the cell.
     - ``tcl/bus_load.tcl`` on the main job's hd nominal library at tt_025 counts 27.69 fF on a bus of two einvp_2 into inv_8, where 23.42 fF lie outside the driver, and ``report_dcalc`` gives A rising to Z falling 110.4 ps, the entry run at the load outside the driver (``reports/bus_load.md``). The header of every library that holds einvp_2 gives these figures, and ``tests/test_liberty.py`` checks that it does and that each index value is the load outside the cell plus Z's capacitance of its edge. The path deck adds the other pins of a net and never the driving pin again, and ``tests/test_paths_flow.py`` checks a bus path's deck. The bus design's path through one einvp_2 is gated in every nominal library that holds it (``doc/paths.rst``, ``reports/paths.md``).

Built libraries
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - id
     - failing case
     - fix
     - covered by
   * - RE1
     - dfrtp_1's D-falling setup and hold started where the DC operating point puts a floating latch net, its leakage level, and the sample of 56650d9 was 16.6 ps optimistic.
     - Floating nets start at their setting voltage.
     - ``mostrain constraints`` bisects D falling.
   * - RE2
     - Z's tables stood on the load outside einvp_2 while OpenSTA adds Z's own capacitance, so the bus path missed ngspice by -19.9 % (hd tt_025, main job of 33f402d).
     - Index values include Z's capacitance.
     - The bus design's gated path.
   * - RE3
     - dfrtp_1's constraint tables stood on three slews, and between them missed direct runs by up to 54 ps (hd nominal sample of a9ea8cb).
     - Index values placed per table.
     - ``mostrain constraints`` between points.
