Finger table
============

The measure step reads one cell from its library's GDS in the kit and writes the cell's finger table, ``build/fingers/LIB/CELL.csv``, where CELL is the kit's full cell name (``sky130_fd_sc_hd__inv_8``). The quantities follow the section "Measurement" of the mostrain architecture. Only three layers are read, and the cell is flattened in its own frame, with nothing placed around it.

========= ======= ==============
layer     GDS     use
========= ======= ==============
n-well    64/20   device type, well distance
diffusion 65/20   fingers, islands
poly      66/20   fingers
========= ======= ==============

A finger is one connected region of poly over diffusion. Its island is the merged diffusion that holds it, shared with the neighbouring fingers on the same diffusion.

Running
-------

``mostrain measure`` measures every cell of both libraries. ``--library`` and ``--cell`` narrow the run, and each cell prints a line such as ``16 fingers, 8 pmos, 2 islands``. A table is replaced whole or not at all, so a failed run leaves the earlier table in place.

Columns
-------

Lengths are in micrometres with four decimals. Coordinates are in the cell's own frame.

================ ===========================================================
column           content
================ ===========================================================
finger           F1, F2, ... in the order of type (nmos first), then gate x0, then gate y0
type             pmos where the gate lies inside n-well, nmos where it lies outside
w_um             gate width, across the channel
l_um             gate length, along the channel
x0_um, y0_um     lower left corner of the gate
x1_um, y1_um     upper right corner of the gate
lod_left_um      LOD from the left gate edge to the end of the island
lod_right_um     LOD from the right gate edge to the end of the island
well_um          shortest distance from the gate to the n-well boundary
island           I1, I2, ... in the order in which each island's first finger appears
================ ===========================================================

The channel runs across the poly. Where the poly runs horizontally, the channel is vertical, and the left edge is the lower one (smaller y) and the right edge the upper one.

LOD is taken on cuts across the gate width. Each cut runs from the gate edge along the channel to the end of the island, and the cuts are combined as BSIM4 combines them for a non-rectangular island,

    1 / (LOD + L/2) = sum over cuts of (w_i / W) / (LOD_i + L/2)

so a plain rectangle gives the plain distance.

The well distance counts every edge of the drawn n-well, including an edge at the cell boundary, because the cell is measured alone. A gate that touches the n-well edge has distance zero.

Failures
--------

The step stops with one line naming the file or the cell in each of these cases.

* The GDS file is missing, does not open with a GDS HEADER record, or cannot be read.
* The cell is not in the GDS, or has no poly over diffusion, or has no n-well.
* A gate is not a rectangle, lies partly in n-well, or has no channel direction because the poly does not cross its diffusion as one straight stripe.
* An island is not Manhattan where a gate's cuts cross it.

Labelled fingers
----------------

The files in ``tests/cases/labelled/`` hold fingers whose values were labelled by reading each layout record of a kit cell. Each file states how its labels were made and lists the records it read. A finger entry gives ``name``, ``type``, ``gate_um`` (x0, y0, x1, y1) and the five lengths under the column names above. ``asymmetric`` names the finger whose arcs the labelled-arc check re-simulates, where the cell holds it, and each ``[[arc]]`` entry names one arc that the finger drives alone, by output, related pin, sense, output edge and side state (``when``). The comparison finds each labelled finger by its gate box and fails on a missing finger, a different type or any length outside the limit of the labelled-finger check in the section "Checks the project writes" of the mostrain architecture.
