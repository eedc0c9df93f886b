Characterisation and Liberty
============================

One job covers one library, cell and corner, for each variant that the build asks of it: nominal, and for a hooked cell the three hooks beside it (``cells.toml``, ``hooked``). Each variant simulates the netlist that the hook step wrote for it, ``build/netlists/LIB/HOOK/CELL.spice``. The nominal netlist is the extracted one as it is, and the hooked ones are described in ``doc/hooks.rst``. Each variant runs in its own folder, ``build/work/characterise/LIB/CORNER/HOOK/CELL/``, as one ngspice process in pipe mode with one thread. The process loads the kit's combined device models once, at the corner's temperature, and then receives one control block after another, so the grid can grow between blocks without a second model load. The job sends every block to each of its processes, so every point is run for every variant and the variants share their index values (design review RC3).

The processes of one job run side by side on the cores that the job was given, and a block ends when the slowest variant has run it. ``mostrain characterise`` counts processes, not jobs, against ``-j``. It starts the jobs in turn, the dearest first by the number of side states times the cost of a transient of each variant (``COST`` in ``mostrain/cli.py``), and gives each as many of the free cores as it has variants. A job that finds fewer cores free than it has variants shares them among its processes for its whole run. The next job waits for a free core even where a cheaper one would fit, so that the dearest jobs never wait behind cheap ones.

=============== ==========================================================
template        content
=============== ==========================================================
``cell.sp``     models, the hooked devices for a hooked variant, the cell, supplies, one source per input, one capacitor per output, and the pulls of a three-state output
``edge.sp``     one transient with its measurements
``disable.sp``  one transient of a three-state disable with its measurements
``off.sp``      one ramp on a three-state output with its driver off, for its capacitance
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

Every deck loads the kit's device models of the corner's process from the files of the kit's library section, where they lie: the section's parameters, its global options and its continuous FET models, and the special nfet's model and mismatch files that the section's corner file names. The whole section also loads the kit's legacy discrete, RF, resistor, capacitor, diode and bipolar models, which no device of the cells uses. It took 10 to 12 s a session in the CI run of commit 47bcfd4, and the parts alone load in 0.3 to 1.8 s in the CI run of commit f5a60f4. In runs of hdll xnor2_1 under nominal and the three hooks at tt_m40, tt_025 and tt_125, on the working tree of commit 1d502cb with this loading, 24 transients of each variant and every leakage state came out the same to every printed digit either way, and ``tests/test_models.py`` compares the three devices' currents with the whole section on every test run. ``signoff`` loads the whole section.

Each transient starts from the operating point of the state before the edge and runs until the output has settled. Its first length is the input ramp plus six 20 % to 80 % times of the output, estimated from the runs already made on that arc. A run whose output ends more than 1 % of the supply away from its rail is run again with twice the length, at most four times, and then fails the job. The largest time step is a fiftieth of the run with ``reltol=1e-5``. The circuits use the KLU solver, except the idmult circuits, which take ngspice's default sparse solver. With KLU, idmult transients of hd a2bb2oi_1 and mux2i_1 and hdll mux2i_1 at tt_m40 stopped on a time step too small at a node of a pull-up stack or at a replica's sense source, and the sparse solver runs the same blocks. The CI run of commit 4316cf2 gave idmult KLU for inv_8 and xnor2_1, and ``signoff`` failed one leakage state of hd xnor2_1 at tt_025 (A low, B high) written as 10 pW, where its own runs gave 20.25 pW at its gmin and 5.54 pW at 1e-15 S. The main job of commit 34b4b0d ran every idmult circuit with the sparse solver, and ``make signoff`` passed every leakage state there. Runs of each hook alone on hdll xnor2_1 at tt_025 with ``--no-checks`` at commit 5aa4943, 982 transients each, took 68.7 s under idmult with the sparse solver against 49.8 s and 51.0 s under delvto and mulu0 with KLU.

Every transient also measures each inner net of the cell, an internal net of the extracted netlist that drives a gate, such as the output of xnor2_1's input NAND. The table file keeps, for the state and the run behind each entry, the time from the input's threshold crossing to the inner net's crossing of half the supply (``inner_rise`` and ``inner_fall``, null where the net did not cross). The derate audit reads these times (``doc/hooks.rst``).

============================= ===============================================================
figure                        definition
============================= ===============================================================
input capacitance             charge drawn from the input's source over the whole run, divided by the supply, at the middle slew of the grid into the lightest load; the largest over side states, rising and falling inputs apart
internal energy               energy from VPWR over the run, less the mean leakage over the run, less C times the square of the supply on a rising output
leakage                       power delivered by VPWR and by every input source held high, in each input state, at a gmin of 1e-15 S, because the default 1e-12 S on every node would outweigh the devices' own leakage
============================= ===============================================================

VPB is tied to VPWR and VNB to VGND through zero-volt sources, so VPWR's source carries all the current of the upper rail.

A job sets its circuit up anew (ngspice ``reset``) before its leakage states. On the working tree of commit f48e48b, a session that had run the transients of hdll einvp_2 at tt_m40 solved the operating points of its four states at 75 to 103 pW, where a fresh session gave 0.01 to 3.4 pW and ``signoff`` 2.16 and 3.34 pW for the two states that it ran, while the states of hd xnor2_1, a2bb2oi_1 and mux2i_1 and of hdll xnor2_1 and inv_8 at tt_m40, and of einvp_2 at the other corners, came out the same in both.

Stress cards
------------

``mostrain stress`` reads what the kit's device models would do with the layout of the cells. For each library it loads the models of corner tt_025 as the decks do, includes the nominal netlists of all six cells with every port on ground, and runs an operating point, because ngspice sets BSIM4's defaults only when an analysis sets the circuit up. ``showmod`` then prints the model parameters of the first instance of every device size in use, and ``show`` prints the instance parameters with which every instance ends. The kit's subcircuits pass sa, sb and sd to the BSIM4 device, each from the subcircuit's own default unless the netlist line gives it.

================ ==========================================================================================================
read             parameters
================ ==========================================================================================================
LOD              saref, sbref, wlod, ku0, kvth0, lku0, wku0, pku0, llodku0, wlodku0, kvsat, steta0, stk2, lodk2, lodeta0
well proximity   web, wec, kvth0we, k2we, ku0we, scref, and the switch wpemod
bin              lmin, lmax, wmin, wmax, which name the bin among the kit's cards
instance         sa, sb, sd, nf, sc, sca, scb and scc as ngspice ends with them, and the same words on the netlist line
================ ==========================================================================================================

A term is active on an instance when BSIM4 lets it shift that instance. A LOD term needs sa and sb above zero, and sd above zero where nf is above one. A well-proximity term needs wpemod 1 and sc, sca, scb or scc above zero. Each also needs its coefficient to be non-zero.

========== ===================== ======================
term       coefficient           shifts
========== ===================== ======================
ku0        ku0                   mobility
kvsat      kvsat and ku0         saturation velocity
kvth0      kvth0                 threshold
stk2       stk2                  k2
steta0     steta0                eta0
kvth0we    kvth0we               threshold
k2we       k2we                  k2
ku0we      ku0we                 mobility
========== ===================== ======================

One bin is read a second time from the kit's text. For pfet_01v8_hvt W 1 L 0.15, the design finger of the derated device, the step chooses the card whose bounds hold the width and length in metres, each lower bound inside the bin and each upper bound in the next. It reads every parameter of the first table except the instance ones as a plain number, or as BSIM4's default where the card leaves it out, and each must agree with ngspice's figure within a relative 1e-6. showmod prints six significant digits, and the kit writes these parameters in three at most. The bounds are compared too, because neighbouring bins of one device carry the same stress parameters and differ only there.

The step writes ``build/checks/stress_cards.json`` and ``.md``, with the figures of every bin in use, the values of every instance, the active terms of every device size and whether the kit models any layout-dependent shift in the cells as extracted. It fails when a model file or a netlist is missing, when ngspice prints a line that is not understood or leaves out a parameter, when the compared card gives a parameter as an expression, or when the second reading differs. The terms themselves gate nothing. In the main job of commit a2b29eb, with the step run again at commit 06e2f34, no instance of the six cells carried sa, sb or sc, every bin in use had wpemod 0 and zero well-proximity coefficients, and the non-zero ku0, kvsat and kvth0 of the bins therefore moved nothing (``reports/stress_cards.md``).

Side states
-----------

An arc whose output depends on other inputs is sensitised by every state of those inputs in which the input changes the output. The states of one pin pair and one sense form a timing group, which Liberty writes with no ``when``, as the kit does. xnor2_1 thus has a ``negative_unate`` and a ``positive_unate`` group for each of A and B, and mux2i_1 has two for S. A group whose states all give the same sense, such as mux2i_1 A0 or a2bb2oi_1 B1, holds the slowest of its states at each entry.

A group with more than one state is screened before its table is run. Every state runs at the four corners of the first grid and at its middle entry, for each output edge. The state that is slowest at the most of these points is kept, and another state is added while some state is slower than every kept one by more than a tenth of the arc bound at some point. States that differ by less give the same delay within the measurement. Only the kept states are run on the grid and in its checks. At each entry the table holds the delay, the transition and the energy of the kept state with the largest delay, and the table file records which state that was. Input capacitance is the largest over every state, the dropped ones too.

In the CI run of commit f93cb10 every screened group of a2bb2oi_1 and mux2i_1 kept one state for each output edge at every corner of both libraries, so no two states crossed inside a grid by more than the margin there. Which of a2bb2oi_1 B1's near-equal states is kept changes from corner to corner. ``tests/test_states.py`` plants states that cross, in both orders, and cases just inside and just past the margin.

Three-state outputs
-------------------

einvp_2 drives Z from A while TE is high and lets it go while TE is low (``three_state`` in ``cells.toml``). Its arcs follow the kit. A to Z is ``combinational`` with TE high. TE to Z has a ``three_state_enable`` group (``positive_unate``) and a ``three_state_disable`` group (``negative_unate``), and each holds one side state for each output edge, since A sets the level that Z is driven to. Following Liberty, the disable's ``cell_rise`` lets go of a low Z and its ``cell_fall`` of a high one. The TE grids of an output edge carry the enable and the disable of that edge.

The cell deck holds two pulls on Z, each toward a source of its own. Both stand open outside the runs of the three-state arcs.

================ ===================== ==========================================================================================
pull             value                 use
================ ===================== ==========================================================================================
pull resistor    10 mΩ, 1 Ω            holds Z at the output threshold of the edge through a disable, and carries a ramp for Z's capacitance
hold             1 kΩ for 5 ns         brings Z from the operating point with the driver off to the rail opposite the level that an enable drives
================ ===================== ==========================================================================================

================================= ================================================================================================
arc                               definition
================================= ================================================================================================
``three_state_enable``            from TE at its input threshold to Z at its output threshold; the run starts from the operating point with the driver off and Z undriven, the hold comes on over 0.1 ns, stands for 5 ns and goes off over 0.1 ns, which ends 10 ps before TE's ramp starts, and Z drives the loads of the combinational arc; transitions as for a combinational arc
``three_state_disable``           Z held at the output threshold of the edge by the pull resistor; from TE at its input threshold to the last time the current that the driver draws from the held source falls to 10 % of its value before the ramp; the transitions are a scalar zero, as in the kit, since a Z let go has none
================================= ================================================================================================

The disable times the driver turning off. A figure read from Z's voltage against a pull resistor always holds the resistor times all the capacitance on Z, R(C_L + C_Z)ln(1/(1-f)) for a move of a share f of the swing. A pull strong enough to make that term small cannot be held near the rail by einvp_2's driver, and the figure then shrinks without end as R and f shrink (design review RD3). With Z held by a stiff source the load carries no current, so the tables are flat in load, as the kit's are. A disable's run ends 0.4 ns after TE's ramp at every load of a slew, and is widened as any run where the current has not fallen by then, so the runs at one slew take the same time steps. The held level and the share are chosen in a study of 10, 50 and 90 % of each in both libraries at tt_025, run at commit f7d2a6e (``reports/disable_definition.md``). At 50 and 90 % of the current the rise comes out negative at slow slews, because TE drives the enable device of the pull-down directly and its current starts to fall well before TE reaches its threshold. At 10 % every figure of the study is positive. At tt_m40 the rise still comes out negative at the slowest slews, down to -18.4 ps in hd and -11.4 ps in hdll at 1.5 ns in the main job of commit 56650d9, since the enable device's higher threshold lets it go earlier in TE's fall. The output threshold is where the cell's other arcs are timed.

The enable needs a pull that can bring Z to the rail in a few nanoseconds. The enable delay depends on how long Z stood at the opposite rail before the edge, because the node between a data device and an enable device creeps after Z through the data device in subthreshold. For hd einvp_2 falling at tt_100 (slew 685.6 ps, load 4.932 fF) the delay is 71.20 ps after 5 ns of hold, 73.03 ps after 50 ns, 74.40 ps after 500 ns and 76.21 ps from the operating point with Z held at its rail, and for hdll einvp_2 falling at tt_125 (slew 507.4 ps, load 1.391 fF) 43.01, 44.99, 46.40 and 47.48 ps. ``signoff`` pulls Z to the rail for a few nanoseconds from an operating point where it floats and lets it go before the edge. It gave 71.49 and 43.44 ps at these points, where a first build held Z at its rail from the operating point on and missed it by 6.5 and 7.8 %. The 5 ns hold stands for a bus handed over within a few cycles. Both figures come from runs on the working tree of commit f48e48b. An enable run's largest time step is a fiftieth of the whole run, the hold included. Against runs with a step of a five-thousandth, that gave delays within 0.33 % and transitions within 0.23 % at eight points of hd einvp_2 at tt_100 on the same working tree.

Z's delay, transition and energy tables are indexed by the whole load on its net, Z's own capacitance with the driver off included, because OpenSTA counts that pin on the net as it counts every other. Each index value is the load outside the cell at which the entry was run plus Z's capacitance of that edge, and ``max_capacitance`` is the heaviest load outside the cell plus the smaller of the two. The kit's index values start at 0.5 fF plus Z's capacitance in the same way. The disable's tables, which do not depend on the load, keep the load outside the cell. ``signoff`` runs each index value as the load outside the cell, so it judges Z's other tables one capacitance too heavy. Those items stand on the pending list with a reason that starts with 'tool:', and the path step's three-state stage alone, run at OpenSTA's load less Z's capacitance, stands in for them (``doc/paths.rst``). ``reports/bus_load.md`` gives the figures of a bus of two einvp_2 into inv_8, and the header of every library that holds einvp_2 repeats them.

Z's capacitance with the driver off is the charge through the pull resistor, set to 1 Ω, from a ramp of its source over the whole swing, at the middle slew of Z's first index values and with no load, divided by the supply. The largest over the input states that turn the driver off is kept for each edge, and ``capacitance`` is their mean. It holds the inner nodes that follow Z through conducting devices, which is why it is about twice the kit's figure. The disable check below compares it with a second simulation.

The enable's energy is TE's ``internal_power``, with the state that the enable's table keeps at each entry. A disable lets its output go, and the one group per related pin holds no energy of it. Leakage with TE low leaves Z undriven and unpulled, where the leakage of the off devices sets it.

``signoff`` simulates the enable arcs but not the disable arcs, and it judges the capacitance of inputs alone (design review DR9). ``mostrain disable`` checks both in every written library that holds a three-state cell, and writes ``build/checks/disable.json`` and ``.md``.

.. list-table::
   :header-rows: 1

   * - item
     - compares
     - bound
   * - disable delay
     - each disable table of the written library, at its middle grid point and at the geometric middle of the next interval on both axes, against a second simulation of the definition above, with Z held by an ideal source of its own, a fixed window of 2 ns after TE's ramp at a largest step of 1 ps, and the crossing taken in the direction of turning off
     - the arc bound, 5 % or 2 ps
   * - flatness
     - every row of each disable table, the difference of its largest and least value along the load axis over its largest magnitude, or over the arc bound's 2 ps where that is larger, since a share of a figure near zero means nothing
     - under 10 %
   * - Z capacitance
     - ``rise_capacitance`` and ``fall_capacitance`` of Z in the written library against the charge from a source of its own on Z, with no pull resistor, over a 1 ns ramp, the largest over the states that turn the driver off
     - 5 %

Two planted faults of the Liberty step guard the check, each a patch under ``tests/faults/`` and a ``[[fault]]`` entry of ``signoff/ci_hd_tt_025.toml``, ``signoff/hd.toml`` and ``signoff/hdll.toml``. ``disable_doubled`` writes every disable delay at twice its value, and ``disable_exchanged`` writes each disable table under the other output edge. Their build rewrites the library at tt_025 (``make disable-rebuild``) and their command runs the check there (``make disable``).

Sequential cells
----------------

dfrtp_1 stores D on the rising edge of CLK and clears while RESET_B is low (``ff`` in ``cells.toml``). Its arcs follow the kit. CLK to Q is ``rising_edge`` (``non_unate``) with one side state per output edge, D high for rise and D low for fall. RESET_B to Q is ``clear`` (``positive_unate``), with a fall table alone. Both tables follow the grid rule of the other cells. Setup, hold, recovery and removal stand on tables of the related pin's slew (CLK) and the constrained pin's slew, and the pulse widths on the related pin's slew alone. Each table has index values of its own, which start from the five slews of the first grid and are placed by steps 1 and 2 of the grid rule (Grid), with the related pin's slew in the place of the slew and the constrained pin's in the place of the load, until no interval's estimated miss passes half the arc bound. A pulse-width table is placed in the same way along its one axis. An axis holds at most 16 values. The rule's checks of step 3 are left out and its target is half the bound rather than a quarter, since every added point costs a bisection of each side state. The constraint check below reads every table between its points instead. Hooks run alone keep the index values of the nominal tables already written and bisect every entry from the narrow bracket below around the nominal entry. The runs of every table drive Q into the lightest load of the grid.

An operating point cannot choose between the two states of a latch, so each of the twelve states of the inputs and the stored level is set once by a run of edges. The run starts with RESET_B low, so its operating point is cleared. A state that stores a zero with the clock low only lets RESET_B go. Any other lets RESET_B go, captures the old level on a CLK edge, and then moves D and the clock to the levels of the state, D while the clock is high. The edges come every 0.5 ns on the fastest slew, from 0.1 ns on, and ngspice reports every internal net's voltage 3 ns after the last. Each state then becomes a circuit of its own in every variant's session, the deck with its sources at the state's levels and those voltages as nodesets. A net that the setting run left more than 1 % of the swing from both rails also takes its voltage as an initial condition. No conducting device holds such a net, so a DC operating point takes it to its leakage level, which it reaches only long after any clock period. Examples are the node between two devices in series that are both off, which an edge can kick beyond a rail, and in hd dfrtp_1 with D high and CLK low the node between the feedback pull-up gated by the inverted clock and the two pull-ups gated by the master's output and by RESET_B. A transient's operating point holds each such net at its initial condition and lets it go as the run starts, so every run starts in the state that the setting edges leave, as a clocked flip-flop is in it within a clock period of them. The check of each circuit and the leakage take plain operating points, which no initial condition holds. A circuit whose operating point does not hold the stored level, or moves a net that the run left within 1 % of the swing from a rail by more than 10 % of the swing, fails the job. Every later run of an arc, a constraint or an input's own edge chooses the circuit of its state (``setcirc``) and starts from it, with its first edge 10 ps in. Setting the state with edges in every run instead cost about half of each run. Constraint runs of hd dfrtp_1 at tt_025 took 0.40 s each that way, in runs on the working tree before commit 16cc5ab, against 0.18 s from stored circuits in the step study below.

A clear's side states differ in the clock level alone, since the data pin cannot reach Q while the clock stands still. Their delays cross within the table, and a table that followed the slowest of them would step in its transition where they cross, by the difference of their slews. No index value can follow a step, so the grid would grow to its limit. The clear table therefore keeps the state that the screen puts first, and a job fails when another state is slower than that one by more than half the arc bound at a screening point. The table file records the largest such excess (``unkept_excess``). In the main job of commit 9f905fc it was 0.13 to 0.20 of the arc bound over every job of both libraries.

================================ ==========================================================================================
constraint                       a run passes when
================================ ==========================================================================================
``setup_rising`` of D            Q crosses its output threshold toward the new level within 10 % of the settled clock-to-Q delay and ends within 10 % of the swing from the new rail, D crossing its input threshold the separation before CLK
``hold_rising`` of D             D crossing its input threshold the separation after CLK, Q never moves more than 10 % of the swing where it stored the level that D leaves, and reaches that level as for setup where it stored the other; the table holds the larger answer
``recovery_rising`` of RESET_B   as setup, with RESET_B letting go of the clear the separation before CLK and D high
``removal_rising`` of RESET_B    as hold, with RESET_B letting go of the clear the separation after CLK and D high
``min_pulse_width`` of CLK       Q reaches the new level as for setup, timed from the clock's rising edge, after a high pulse (``rise_constraint``) or a low pulse (``fall_constraint``) of the given width between its two threshold crossings
``min_pulse_width`` of RESET_B   Q reaches zero as for setup, timed from the falling edge of a low pulse (``fall_constraint``)
================================ ==========================================================================================

Each entry is found by bisection of the separation. The whole bracket runs from -2 to 2 ns, and from 0 to 4 ns for a pulse width. Its end that stores the new level runs first and gives the settled delay. On the first grid the other end runs next, and a bracket whose passing end fails or whose failing end passes fails the job. Fourteen halvings follow, and the table holds the passing end, within 0.244 ps of the change of criterion. A point that placement adds is bisected from a narrower bracket, four arc bounds below and above the value that the table's last grid gives there by its own interpolation, kept inside the whole bracket. A narrow end with the verdict of the other end moves outward by twice the bracket's width until the two differ, and halvings follow until the bracket is no wider than an eighth of the arc bound at that value, at least 0.25 ps. The table holds the passing end, which lies on the side that a timing run can trust. A pulse shorter than its ramps is the triangle that the two ramps make, and it still crosses the threshold at both asked times. Where an entry has more than one side state, the table holds the largest answer and records the state. The clock's pulse widths take both stored levels, and RESET_B's pulse width both clock levels.

The ends of each table's entry at the middle of the first grid, 0.1225 ns on both axes, are run again at a tenth of the largest time step, and a verdict that changes there fails the job, since such a step would move the answer by more than the last interval. At slower slews the step moves some answers by more than that, and ``signoff/pending`` names the two entries where the main job of commit d11b1f4 found it. The largest step of the constraint runs, 100 ps at the deck's reltol of 1e-5, is chosen by the bisection answers at the corners of the tables against a fine reference (design review RB3). ``python -m mostrain.sequential_study`` runs the study and writes ``reports/sequential_step_hd_tt_025.md``, where every corner answer of hd at tt_025 under the chosen setting lies within the last interval of the reference's.

Leakage is given for every input state and stored level, twelve states, since a cleared flip-flop stores zero. It is read at the operating point of each state's circuit, at a gmin of 1e-14 S and of 1e-13 S, and taken to zero gmin on the line through the two, since gmin's own currents grow with it. At 1e-15 S Newton's method does not converge in some states at -40 C, and the gmin stepping that follows forgets the nodesets and may find the other stored state. An operating point that loses its stored level fails the job. In the sign-off of hd at commit e4edc5a the written figures lay within 0.5 % of ``signoff``'s own operating points at 1e-15 S in the six states that it ran at tt_m40 and tt_025, for example 23.55 against 23.6 pW for CLK&D&RESET_B&Q at tt_025.

Energy follows the kit's grouping. Each input pin has an ``internal_power`` of its own edges in the states where they leave the stored level as it is, the largest over those states, on the slews of the arcs that the pin starts (D on the five slews of the first grid, where its constraint tables start). Q's ``internal_power`` from CLK and from RESET_B holds the energy of the runs that move Q, less leakage and the load's charge as for the other cells, less the energy of the related pin's own edge at that slew. An input's capacitance is the charge of its own edges over the swing, from the same runs, at the middle slew.

``signoff`` runs each constraint at one grid point, where the cell must work at the table's value and fail 30 % short of it, so it compares constraints only roughly. ``mostrain constraints`` proves the constraint tables of each library, nominal at tt_025, against a second simulation written apart from the bisection. It reads the tables from the written library and runs at a largest time step of 1 ps, in the items below. Its runs set the stored state with edges rather than from a stored circuit, and make their events as the setting ends. A table that holds the larger answer of several side states is run from each of them, and a side state whose runs all pass lies below them and adds nothing. An item's answer is its smallest passing separation above its largest failing one, and runs that do not change their verdict exactly once fail. The grid entries run in one ngspice session per library and cell, and each table between its points in one of its own. The check writes ``build/constraints/LIB/HOOK.json`` with every run, and ``build/checks/constraints.md``, which also counts the index values of every table that it reads between points.

.. list-table::
   :header-rows: 1

   * - item
     - compares
     - bound
   * - setup and hold of D, rise
     - the written table at its middle entry against a sweep of the separation from 5 ps below the table's value to 5 ps above it, 0.5 ps apart
     - 0.744 ps, the sweep's spacing and the bisection's last interval
   * - setup and hold of D, fall
     - the written table at its middle entry and at the first entry of both axes against a bisection of the separation from twice the arc bound at the table's value below it to twice above it, halved until its interval is no wider than the bisection's last interval of 0.244 ps
     - the arc bound of the locked limits at the bisection's answer
   * - every constraint and pulse-width table, between points
     - the written table read by bilinear interpolation at the geometric middle of its last interval along the related pin's axis, along the constrained pin's axis and along both, an axis that stays on the grid at the start of that interval, and a pulse width at the middle of its last interval, against a bisection as for the falling items; a bracket whose ends both pass or both fail is widened to the characterisation's bracket on that side, so that a large miss is measured
     - the arc bound of the locked limits at the bisection's answer

Two planted faults of the Liberty step guard the check, each a patch under ``tests/faults/`` and a ``[[fault]]`` entry of ``signoff/ci_hd_tt_025.toml``, ``signoff/hd.toml`` and ``signoff/hdll.toml``. ``constraints_doubled`` writes every ``setup_rising`` value at twice its value, and ``constraints_exchanged`` writes the setup tables under ``hold_rising`` and the hold tables under ``setup_rising``. Their build rewrites the library at tt_025 (``make constraints-rebuild``) and their command runs the check there (``make constraints``).

Grid
----

Each related pin and output edge has index values of its own, written as ``index_1`` and ``index_2`` inside each table. Every table of that pin and edge shares them: the delay and transition tables of both senses of a non-unate pin, and the ``rise_power`` or ``fall_power`` table of the pin's ``internal_power`` group. Other pins and edges keep their own, so one arc's bend no longer adds rows to every other arc. Each pin and edge is placed and checked on its own by the rules below, from the same first grid.

The project's own index values start from ``cells.toml``. Slews run geometrically over five points from 10 ps to the maximum transition of 1.5 ns. Loads run geometrically over five points from 0.5 fF to the heaviest load, which is the load at which the slowest output edge on the fastest input reaches the maximum transition. The heaviest load is found by a secant search of at most eight steps to 1 % and is written as ``max_capacitance``.

Interpolation in the written table must not miss a direct run by more than half the arc bound of the locked limits, anywhere in a cell of the table. Each value is judged as a share of the bound, its miss over the larger of 5 % of the figure and 2 ps. The grid is placed and checked in rounds, at most six.

1. Every entry of the grid is run. For each table, the second differences of the entries along each axis give the curvature at every index value, and the miss at the middle of each interval is estimated as h²f''/8, with f'' the larger of the interval's two ends. This costs no run.
2. An interval whose estimate passes a quarter of the bound on some table is split into equal ratios, into as many parts as bring the estimate within a quarter, since the miss falls with the square of the step. The new rows and columns are run and the step is repeated.
3. When no estimate passes a quarter, the centres are checked. The estimated miss at a cell's centre is the mean of its two edge estimates along each axis, summed. A centre is run where that estimate passes 0.18 of the bound on some table, and at every fourth cell along the diagonals (i + j divisible by four) as a spot check. If a run centre differs from its estimate by more than 0.32 of the bound on some table, the estimates of that related pin and edge are not trusted and every centre is run. The middle of a cell edge is run along an axis whose estimate passes a quarter of the bound. It is also run along both axes where the two curvatures differ in sign and the centre's miss, run or estimated, together with the smaller estimate passes half the bound, because the centre then holds the difference of two misses (design review RC2).
4. A centre or edge that misses half the bound splits its interval, a centre along the axis with the larger estimate or along both where neither estimate passes a twentieth of the bound. The new cells are then placed and checked from step 1.

The two figures of step 3 come from the CI run of commit d2783bf, which ran the centre of every cell of its 56 tables, 68992 centre checks in all. No check differed from its estimate by more than 0.317 of the bound, so 0.32 is taken as the trust in an estimate and 0.18 is what it leaves of half the bound. In that run 59 % of the cells had estimates of 0.18 or less, and the largest miss among them was 0.397 of the bound. The spot checks watch the estimates in every job, since a table that bends where its neighbours do not can fool second differences (``tests/test_grid.py`` plants such a kink).

An axis holds at most 24 values. At sixteen, the TE fall grid of hd einvp_2 at tt_125 reached the limit on both axes and kept 16 checks beyond half the bound, the largest 0.92 of it, at the slowest slews, where the enable's delay falls through zero and the bound is 2 ps. With 24 it took 17 slews and 21 loads and kept none. In the main job of commit a2b29eb no job kept a check beyond half the bound, and the longest axis held 23 values, the loads of hd inv_8's fall grid at tt_025. The fall grids of inv_8 stopped at sixteen loads at every corner of both libraries in the CI sample build of commit f48e48b and take 18 to 23 in that main job. A check beyond half the bound on the final grid is recorded in the table file as loose, and one beyond the whole bound as a miss, and the Liberty step leaves that cell out of the library. Every check is kept in the table file with the estimate it was judged against. A job records its transients by purpose (heaviest load, screening, grid, centres, edges, widening, capacitance, off capacitance, entries and drift), the entries it writes (one per slew and load of every table of a timing group and output edge) and their ratio, in which the drift runs are not counted. The count is per variant, since every variant runs every point.

The variants of a job share the grid. Each screens its own side states, since a derate on one finger of a stack can change which state is slowest. A hook starts from the state that nominal kept first and adds another only where one is slower than it by more than the margin, so that near-equal states do not make the variants keep different states, each of which every variant would then run. Without that start, the variants of a2bb2oi_1 kept different ones of its near-equal B1 and B2 states, and its jobs took up to 2.21 transients per entry in the main job run on commit a029b06, against at most 1.67 in the main job of commit 34b4b0d. Every variant's written tables are sources of the placement and of the checks, so a value that any variant needs is added for all of them, and the heaviest load is where the slowest variant reaches the maximum transition. A hook asked for without nominal runs on the index values of the nominal table already written and adds none. It runs each point in the window that nominal ran it in, which the table file keeps for every entry (``window_rise`` and ``window_fall``), because a window of another length moves a slow-slew delay. Runs of hdll inv_8 under mulu0 at a 1.5 ns slew into 0.5 fF, with windows of one to two times the first guess, on the working tree that became commit e99e0af, moved the rise delay by up to 0.014 % and its transition by up to 0.042 %, and the fastest slews not at all. Its checks judge its table there, unless ``--no-checks`` leaves them out. Its ``max_capacitance`` is read from its own tables by linear interpolation between the two loads around the crossing of the maximum transition on the fastest input, and the related pin and edge that cross first set it. With ``--entries audit`` or ``--entries labelled`` as well, the job runs only the entries that the derate audit or the labelled-arc check reads and leaves every other entry of its tables empty, as the rebuilds of the planted faults do (``doc/hooks.rst``). The table file names the check in ``partial``, and the Liberty step refuses it.

A job that holds nominal and hooks also runs the points of the drift study, ``[drift]`` in ``cells.toml``, three slews by three loads that are the same at every corner, for every state of every group. The table file keeps the slowest state at each point (``drift``), so that the drift of a hook's derate with temperature never mixes with a change of index values.

Liberty
-------

The library ``mostrain_LIB_HOOK__CORNER`` keeps the kit's cell names. Its header repeats the conventions above and the corner's process, voltage and temperature. A library that holds a three-state cell states the definitions of the three-state arcs, with the hold, the held level and the share of the current, and what OpenSTA adds to the load of a three-state output, in a comment of its header, and one that holds a flip-flop states how its states are set, the constraint criteria, the bracket, the halvings, the load and the time step. Every cell names the driver waveform ``mostrain_ramp``, whose ``normalized_driver_waveform`` states the straight ramp that was simulated at each slew, so that readers that build their own input edges drive the same ramp.

==================== =========================================================
attribute            source
==================== =========================================================
``area``             the cell's placement boundary (GDS layer 236/0) in the kit GDS
pin capacitance      rise and fall as measured, and their mean
``max_transition``   the largest slew of the cell's tables, on inputs
``max_capacitance``  the heaviest load of a nominal job, on outputs; a hook run alone reads it from its own tables
``function``         ``cells.toml``, in parentheses; a stored state bare (``IQ``), as the kit writes it and Yosys maps it
``ff``               ``cells.toml``, with ``clock : true`` on the clock pin
``three_state``      ``cells.toml``, on a three-state output, with the output's capacitance with the driver off (Three-state outputs)
constraints          ``setup_rising``, ``hold_rising``, ``recovery_rising``, ``removal_rising`` and ``min_pulse_width`` on the constrained pin, indexed by the related and the constrained pin's transitions (Sequential cells)
timing tables        the characterised tables, each with the index values of its related pin and output edge
``timing``           one group per pin pair, sense and ``timing_type`` with no ``when``, its ``timing_sense`` that of its states
``internal_power``   one group per related pin, holding the energy of the state that the timing table keeps at each entry; ``signoff`` adds every table under one related pin and ``when``, so a second group would count the energy twice; the kit splits einvp_2's TE into two groups with a ``when`` on A, and this release keeps one
``leakage_power``    one group per input state, and per stored level of a flip-flop, and their mean as ``cell_leakage_power``
==================== =========================================================

CI sample
---------

CI builds and signs off a fixed sample, which ``cells.toml`` names under ``[sample]`` and ``mostrain --sample`` builds. The sample is the same method on fewer cells and, for hd, at tt_025 alone, with its own configurations and locked limits. ``signoff/ci_hd_tt_025.toml`` includes the locked limits of that one corner, ``signoff/ci_hd_tt_025.limits.toml``, and takes its name from them, since ``signoff`` requires each configuration to include the locked limits of its own name.

======================================= ==========================================================
configuration                           cells
======================================= ==========================================================
``signoff/ci_hd_tt_025.toml``           all six cells of hd, nominal, at tt_025, with the planted faults of the disable and constraint checks
``signoff/ci_hdll.toml``                inv_8 and xnor2_1 of hdll, nominal
``signoff/ci_hdll_hooked.toml``         inv_8 and xnor2_1 of hdll under each hook, with F1, F2 and F3
======================================= ==========================================================

``make signoff`` signs off the rest on the main job: the full libraries of both kits, nominal and under each hook, with the full configurations of ``README.md``.

Failures
--------

A job stops with one line naming the cause when the extracted netlist is missing or has other ports than the cell's pins and supplies, when a header lacks a convention or states one that cannot be read, when ngspice prints an error or stops, when a measurement is missing after the widenings, or when the heaviest-load search or the grid does not close within its counts. Results are written whole or not at all, so a failed job leaves the earlier table and library in place.
