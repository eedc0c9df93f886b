library = "hdll"
cell = "xnor2_1"
asymmetric = "F10"
method = """
The labels were made by reading each layout record of the structure sky130_fd_sc_hdll__xnor2_1 in the kit GDS \
and working out every distance by subtraction. The BOUNDARY records on layers 64/20 (n-well), 65/20 \
(diffusion) and 66/20 (poly) were read with their XY coordinates, which are in nanometres because the \
file's database unit is 1 nm. They are listed under records below in the order of the file. \
The cell holds no other structure and no PATH or BOX record on these layers.

The three diffusion records are plain rectangles. The pmos one runs from x = 135 to 3385 at y = 1485 to 2485. \
The nmos ones run from x = 235 to 1835 and from x = 2155 to 3385, both at y = 235 to 885. Each poly record \
is a polygon whose vertical legs cross the diffusion. Above y = 1410 the legs are 180 nm wide and reach \
y = 2615, so they cross the pmos rectangle whole. Below y = 995 they are 150 nm wide and start at y = 105, \
so they cross the nmos rectangles whole. A gate is the overlap of one leg with one rectangle, its x range \
is read from the two vertices of the leg, and its W and L are the rectangle's height and the leg's width.

LOD left is the gate's left x minus the rectangle's left x, and LOD right is the rectangle's right x minus \
the gate's right x. All rectangles are plain, so every cut across a gate gives the same lengths and no \
width weighting enters. The n-well record is one rectangle from (-190, 1305) to (3870, 2910). A pmos gate \
lies inside it, and its well distance is the smallest of its distances to the four edges, which is always \
the bottom edge at y = 1305. An nmos gate lies below it within its x range, so its well distance is 1305 \
minus the gate's top y.

Finger names follow the order of the measure step (type, then gate x0, then y0). The comments give the \
arithmetic in nanometres.

F10 is the asymmetric finger whose arc the LOD fault check re-simulates. It sits at the right end of the \
shared pmos island, 2700 nm from the island's left end and 370 nm from its right end. Its nets were traced \
through the licon (66/44), li1 (67/20), mcon (67/44) and met1 (68/20) records with a connectivity extraction \
of the cell. Its gate is the output of the input NAND, which also joins the nmos gate F5, and its diffusions \
are VPWR on the right and Y on the left, so it is the device MMPaoi20 (Y inand VPWR) of the kit netlist. \
When A rises with B high, or B rises with A high, the NAND output falls and Y rises through F10 alone, \
because the series pull-up F8 (gate A) and F9 (gate B) is then off. Both are output-rise arcs of positive sense, \
A to Y with B high and B to Y with A high, and they are listed under arc below with the side state of each.
"""

[[arc]]
pin = "Y"
related_pin = "A"
timing_sense = "positive_unate"
edge = "rise"
when = "B"

[[arc]]
pin = "Y"
related_pin = "B"
timing_sense = "positive_unate"
edge = "rise"
when = "A"

[records]
nwell = [
    [[-190, 1305], [3870, 1305], [3870, 2910], [-190, 2910], [-190, 1305]],
]
diff = [
    [[2155, 235], [2155, 885], [3385, 885], [3385, 235], [2155, 235]],
    [[135, 1485], [135, 2485], [3385, 2485], [3385, 1485], [135, 1485]],
    [[235, 235], [235, 885], [1835, 885], [1835, 235], [235, 235]],
]
poly = [
    [[695, 1325], [635, 1325], [635, 1410], [625, 1410], [625, 2615], [445, 2615], [445, 1410], [435, 1410], [435, 1325], [375, 1325], [375, 995], [545, 995], [545, 105], [695, 105], [695, 1325]],
    [[2085, 1410], [2075, 1410], [2075, 2615], [1895, 2615], [1895, 1410], [1885, 1410], [1885, 1325], [1105, 1325], [1105, 1410], [1095, 1410], [1095, 2615], [915, 2615], [915, 1410], [905, 1410], [905, 105], [1055, 105], [1055, 995], [1425, 995], [1425, 105], [1575, 105], [1575, 995], [2085, 995], [2085, 1410]],
    [[2615, 1325], [2495, 1325], [2495, 1410], [2485, 1410], [2485, 2615], [2305, 2615], [2305, 1410], [2295, 1410], [2295, 995], [2465, 995], [2465, 105], [2615, 105], [2615, 1325]],
    [[3145, 1325], [3025, 1325], [3025, 1410], [3015, 1410], [3015, 2615], [2835, 2615], [2835, 1410], [2825, 1410], [2825, 995], [2935, 995], [2935, 105], [3085, 105], [3085, 995], [3145, 995], [3145, 1325]],
]

[[finger]]
name = "F1"
type = "nmos"
gate_um = [0.545, 0.235, 0.695, 0.885]  # first poly record, leg 545 to 695
w_um = 0.650  # 885 - 235
l_um = 0.150  # 695 - 545
lod_left_um = 0.310  # 545 - 235
lod_right_um = 1.140  # 1835 - 695
well_um = 0.420  # 1305 - 885

[[finger]]
name = "F2"
type = "nmos"
gate_um = [0.905, 0.235, 1.055, 0.885]  # second poly record, leg 905 to 1055
w_um = 0.650  # 885 - 235
l_um = 0.150  # 1055 - 905
lod_left_um = 0.670  # 905 - 235
lod_right_um = 0.780  # 1835 - 1055
well_um = 0.420  # 1305 - 885

[[finger]]
name = "F3"
type = "nmos"
gate_um = [1.425, 0.235, 1.575, 0.885]  # second poly record, leg 1425 to 1575
w_um = 0.650  # 885 - 235
l_um = 0.150  # 1575 - 1425
lod_left_um = 1.190  # 1425 - 235
lod_right_um = 0.260  # 1835 - 1575
well_um = 0.420  # 1305 - 885

[[finger]]
name = "F4"
type = "nmos"
gate_um = [2.465, 0.235, 2.615, 0.885]  # third poly record, leg 2465 to 2615
w_um = 0.650  # 885 - 235
l_um = 0.150  # 2615 - 2465
lod_left_um = 0.310  # 2465 - 2155
lod_right_um = 0.770  # 3385 - 2615
well_um = 0.420  # 1305 - 885

[[finger]]
name = "F5"
type = "nmos"
gate_um = [2.935, 0.235, 3.085, 0.885]  # fourth poly record, leg 2935 to 3085
w_um = 0.650  # 885 - 235
l_um = 0.150  # 3085 - 2935
lod_left_um = 0.780  # 2935 - 2155
lod_right_um = 0.300  # 3385 - 3085
well_um = 0.420  # 1305 - 885

[[finger]]
name = "F6"
type = "pmos"
gate_um = [0.445, 1.485, 0.625, 2.485]  # first poly record, leg 445 to 625
w_um = 1.000  # 2485 - 1485
l_um = 0.180  # 625 - 445
lod_left_um = 0.310  # 445 - 135
lod_right_um = 2.760  # 3385 - 625
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 635, right 3245)

[[finger]]
name = "F7"
type = "pmos"
gate_um = [0.915, 1.485, 1.095, 2.485]  # second poly record, leg 915 to 1095
w_um = 1.000  # 2485 - 1485
l_um = 0.180  # 1095 - 915
lod_left_um = 0.780  # 915 - 135
lod_right_um = 2.290  # 3385 - 1095
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 1105, right 2775)

[[finger]]
name = "F8"
type = "pmos"
gate_um = [1.895, 1.485, 2.075, 2.485]  # second poly record, leg 1895 to 2075
w_um = 1.000  # 2485 - 1485
l_um = 0.180  # 2075 - 1895
lod_left_um = 1.760  # 1895 - 135
lod_right_um = 1.310  # 3385 - 2075
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 2085, right 1795)

[[finger]]
name = "F9"
type = "pmos"
gate_um = [2.305, 1.485, 2.485, 2.485]  # third poly record, leg 2305 to 2485
w_um = 1.000  # 2485 - 1485
l_um = 0.180  # 2485 - 2305
lod_left_um = 2.170  # 2305 - 135
lod_right_um = 0.900  # 3385 - 2485
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 2495, right 1385)

[[finger]]
name = "F10"
type = "pmos"
gate_um = [2.835, 1.485, 3.015, 2.485]  # fourth poly record, leg 2835 to 3015
w_um = 1.000  # 2485 - 1485
l_um = 0.180  # 3015 - 2835
lod_left_um = 2.700  # 2835 - 135
lod_right_um = 0.370  # 3385 - 3015
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 3025, right 855)
