Derate and hooks
================

Every PMOS finger gets a drain-current derate from its measured distances, and each of three hooks realises that derate in ngspice on the finger's own device. The hooks agree at one calibration point and are free to differ elsewhere, which is what the study measures. The design follows the sections "Derate model" and "Hooks" of the mostrain architecture.

Derate model
------------

For a PMOS finger with gate length L, LOD lengths SA and SB (left and right) and gate-to-well distance D, all in micrometres:

.. code-block:: text

   stress = 1/(SA + L/2) + 1/(SB + L/2) - 2/(SAREF + L/2)
   loss   = K * (A_LOD * max(stress, 0) + A_WPE * exp(-D / LAMBDA_WPE))
   derate = 1 - loss

NMOS fingers keep a derate of exactly 1. The class of a finger comes from the n-well over its gate, as the finger table states it.

.. list-table::
   :header-rows: 1

   * - symbol
     - key in the model
     - meaning
   * - SAREF
     - ``saref_um``
     - LOD on both sides at which the LOD term vanishes
   * - A_LOD
     - ``a_lod_um``
     - weight of the LOD term
   * - A_WPE
     - ``a_wpe``
     - weight of the well term
   * - LAMBDA_WPE
     - ``lambda_wpe_um``
     - decay length of the well term
   * - K
     - ``k``
     - size of the whole loss

The values and the reason for each are declared in ``models/derate.toml``. K is written there by ``mostrain size`` with the name of the run that made it. Sizing reads the finger tables of all six cells of both libraries and sets K so that the PMOS finger with the largest loss loses exactly 10 %. Every other step reads K from the file and never sizes again, so a changed measurement shows up as a changed derate.

``mostrain derate`` writes ``build/derates/LIB/CELL.csv`` with the stress, the two terms after K, the loss and the derate of every finger. It stops on a PMOS derate above 1 or at or below 0. It prints a text histogram of the PMOS losses of each cell in bins of 1 %, and writes ``build/derates/LIB.png`` with the same histograms for each library.

Hooked devices
--------------

The kit's device models are local to its device subcircuits, so ``mostrain devices`` writes renamed copies into ``build/devices/hooks.spice`` at run time. Nothing generated from the kit is committed.

.. list-table::
   :header-rows: 1

   * - subcircuit
     - content
   * - ``mostrain_hooked__DEVICE``
     - the kit's subcircuit with the parameters ``mulu0`` (default 1) and ``added_delvto`` (default 0 V); the first is passed to BSIM4's ``mulu0`` and the second is added to the kit's own ``delvto`` expression
   * - ``mostrain_replica__DEVICE``
     - the kit's subcircuit with ``xpart = -1`` and every overlap, fringe and junction capacitance and junction saturation current set to zero in every bin

DEVICE is ``nfet_01v8``, ``pfet_01v8_hvt`` or ``special_nfet_01v8``. The first two come from the kit's ``models_fet.spice``. That file does not hold ``special_nfet_01v8``, which the kit keeps in a file of its own for each process, so its copies are taken from the file of process tt, the process of all four corners. The copies keep the kit's global corner parameters and follow the corner that a deck loads.

Calibration
-----------

``mostrain calibrate`` finds, for every finger whose derate is not 1, the ``mulu0`` and, separately, the ``added_delvto`` at which the hooked device carries the derate times the kit device's saturation current. The calibration point is Vgs and Vds of magnitude 1.8 V and Vbs = 0 at 25 C and process tt, with the drain on the first node of the netlist line. Fingers that share model, W, L and derate share one search. All searches of a library run in one ngspice process, one operating point per step for every search still open, by a secant step inside a bracket with bisection as the fallback, to 1e-6 within 30 steps.

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - ``build/calibration/LIB.csv``
     - one row per hooked finger: derate, ``mulu0``, ``added_delvto_v``, the ratios reached and the steps
   * - ``build/calibration/ten_percent.csv``
     - the values that lose 10 % on each device in use, and the ratios they give at 100 C
   * - ``build/calibration/summary.md``
     - a short summary, committed as ``reports/calibration.md``

Hooked netlists
---------------

``mostrain hook`` writes ``build/netlists/LIB/HOOK/CELL.spice`` for the four hooks. The nominal netlist is the extracted one. In the hooked netlists each finger whose derate is not 1 is changed as follows, and every other line stays as extracted.

.. list-table::
   :header-rows: 1

   * - hook
     - the finger's lines
   * - mulu0
     - the instance of ``mostrain_hooked__DEVICE`` with the finger's calibrated ``mulu0``
   * - delvto
     - the instance of ``mostrain_hooked__DEVICE`` with the finger's calibrated ``added_delvto``
   * - idmult
     - the kit's instance unchanged, four voltage-controlled copies of its terminal voltages, a replica on those copies behind a zero-volt sense source, and a current-controlled source from source to drain that carries 1 - derate times the sensed current

The idmult replica never touches the cell's nodes. Tied to them, it would add its own current, and the finger would carry 1 + derate of its current (design review DR5).

Hooked tables
-------------

Nominal and the three hooks of one cell run as the variants of one job, which sends every point to each of them (``doc/method.rst``). Their tables of one library, cell and corner therefore carry identical index values for every related pin and output edge, and a hook's delay derate at any entry is the ratio of two runs at the same point, never an interpolation (design review RC3). Each variant screens its own side states and records its own kept states, checks, loose checks and misses. A hook characterised alone, as in the rebuilds of the planted faults, runs on the index values of the nominal table already written and adds none. Its ``max_capacitance`` is then read from its own tables, by linear interpolation between the two loads where the slowest output edge on the fastest input crosses the maximum transition, and where no load of a table reaches that transition, the heaviest load stands. The related pin and edge that cross first set the figure.

The drift study reads the fixed points that every job of nominal and hooks runs at each corner (``[drift]`` in ``cells.toml``), not the tables, whose index values may differ from corner to corner.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - compares
     - bound
   * - playback
     - the current of each hooked finger's lines, cut from the hooked netlist, against the same finger's nominal line at the calibration point
     - the derate within 0.2 %
   * - capacitance
     - Cgg, Cgd, Cdd and Css by AC analysis at 1 MHz at magnitudes of Vgs and Vds of 0 and 1.8 V (off), 1.8 and 1.8 V (saturation) and 1.8 and 0.1 V (linear), for pfet_01v8_hvt W 1 L 0.15 and nfet_01v8 W 0.65 L 0.15, plain and under each hook at 10 % loss
     - idmult equal to plain within 0.1 %, and the replica alone below 1e-21 F at every device size of the six cells; mulu0 and delvto reported
   * - audit
     - each hooked arc's delay at 25 C against nominal, at the smallest slew into the largest load
     - see below

The audit judges each arc and output edge at the entry where the output stage sets the delay, the smallest slew into the largest load, in the side state that the hooked table kept there. It works out the final level of every net by switch-level evaluation of the finger table, with the inputs at that state and the switching pin at its final level. For an output rise, the pull-up network is every PMOS finger whose gate ends low, between the output and VPWR, and d is the network's conductance with each finger at W/L times its derate over its conductance at W/L alone. Parallel fingers thus give their width-weighted derate and a series stack its series combination. A finger's class comes from the n-well in the finger table and must agree with the extracted device's model, and only the derate values come from the derate table.

An arc may pass through an inner stage before the output stage, such as xnor2_1's input NAND, whose output drives the pull-up F10 of hdll xnor2_1. The stage that drives the output stage is the inner net that gates a finger of the network driving the output's edge and crosses last before the output in the nominal run. Its shift is its hooked crossing time less its nominal one, both measured in the runs behind the judged entries (``doc/method.rst``). The output stage's delay is the nominal delay less that net's nominal time, or the whole delay where no such net crossed.

.. list-table::
   :header-rows: 1

   * - edge
     - expected hooked delay
     - bound
   * - output rise
     - nominal + inner shift + (1/d - 1) x output stage delay
     - a quarter of the expected change
   * - output fall
     - nominal + inner shift
     - 0.5 % of the expected delay or 0.5 ps

An entry whose nominal or hooked delay, or a rise's output stage delay, is under 2 ps cannot be judged and fails, and so does an inner net that crossed in the nominal run but not in the hooked one. The audit also records the change at the slow-input entries, the largest slew into the lightest and into the heaviest load, where a weaker pull-up lets a fall arc finish early and delvto slows a rise beyond its calibrated loss. These figures gate nothing. Every build audits the hooked cells of both libraries under each hook. A three-state enable arc is audited as the combinational ones are, with the enable pin at the level that turns the driver on for both output edges. A disable arc is not audited, since against its pull resistor no pull-up or pull-down sets its delay, and ``mostrain report`` leaves it out for the same reason. Of a flip-flop, the audit judges both output edges of the clock-to-output arc and leaves the clear arc out, because the design asks for the audit on clock-to-Q. After the clock's edge the latches hold the level at which the output ends, so the nets that they leave floating take the one stable level that keeps the output there, and a state whose data pin does not hold that level fails.

The labelled-arc check (``mostrain labelled``) compares the labelled fingers of ``tests/cases/labelled/`` with the measured ones to 5 nm. For hdll xnor2_1 it also builds the cell's hooked netlist from derates worked out from the labelled distances with the committed model, calibrating mulu0 and delvto for them in its own session, and re-simulates the arcs that the asymmetric finger F10 drives alone (Y rises through F10 alone when A rises with B high and when B rises with A high). It compares them at every load of the fastest slew and at the middle slew into the heaviest load with the hooked table at 25 C, within 0.4 %, and writes ``build/labelled/LIB/HOOK.json``.

``mostrain report`` writes ``build/report/hooks.md`` with the delay change of each hook against nominal per arc, edge and corner: median, least and greatest over every entry whose nominal delay is 2 ps or more, and the change at the audit's entry. It writes ``build/report/drift.md`` with each hook's derate at the drift points per corner and its drift from 25 C.

Faults
------

Each planted fault is a patch under ``tests/faults/`` and a ``[[fault]]`` entry of the hooked configurations. Its build remakes only what its check reads, for one library, one cell and one hook. It calibrates that cell's fingers again and keeps the other rows of the calibration table (``mostrain calibrate --cell``). It then runs the hook alone at tt_025 on the nominal index values already written, without the centre and edge checks, which judge a table but change none of its entries, and only at the entries that its check reads (``mostrain characterise --no-checks --entries audit`` or ``--entries labelled``). Every other entry of the rebuilt tables is left empty, and the table files name the check in ``partial``, so the Liberty step refuses them. The audit's entries are the judged entry and the two studied ones of every related pin and output edge, and the labelled-arc check's are every load of the fastest slew and the middle slew at the heaviest load. F1 and F2 remake the derates, calibration and netlists of inv_8 and its entries (``make audit-rebuild``) and run the audit (``make audit``). F3 remakes the measurement, derates, calibration and netlists of hdll xnor2_1 and its entries (``make labelled-rebuild``) and runs the labelled-arc check (``make labelled``). K stays the committed value under every fault. ``says`` names the arc that must fail.

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - arc that fails
   * - ``derate_inverted``
     - the calibration aims at the current divided by the derate, and idmult takes back 1 - 1/derate
     - inv_8 A to Y rise
   * - ``derate_on_nmos``
     - the derate step derates the NMOS fingers and leaves the PMOS fingers at 1
     - inv_8 A to Y fall
   * - ``lod_wrong_edge``
     - the measurement takes each LOD length from the far gate edge, SA + L and SB + L (hdll configurations only)
     - hdll xnor2_1 A to Y positive_unate rise in the labelled-arc check

Sign-off
--------

``signoff/hd_hooked.toml`` and ``signoff/hdll_hooked.toml`` judge the hooked libraries of the six cells, and ``signoff/ci_hdll_hooked.toml`` the hooked CI sample, inv_8 and xnor2_1 of hdll, which carry all three planted faults. Each runs once per hook with ``-D hook=mulu0``, ``delvto`` or ``idmult``, under the name ``LIB_hooked-HOOK``, so that each hook has its own report folder and pending key. Each names ``build/netlists/LIB/HOOK/{cell}.spice`` as the netlist and includes ``build/devices/hooks.spice`` in every deck.
