library = "hd"
cell = "inv_8"
method = """
The labels were made by reading each layout record of the structure sky130_fd_sc_hd__inv_8 in the kit GDS \
and working out every distance by subtraction. The BOUNDARY records on layers 64/20 (n-well), 65/20 \
(diffusion) and 66/20 (poly) were read with their XY coordinates, which are in nanometres because the \
file's database unit is 1 nm. They are listed under records below in the order of the file. \
The cell holds no other structure and no PATH or BOX record on these layers.

Each of the two diffusion records is a plain rectangle, the pmos one from x = 300 to 3910 at y = 1485 to 2485 \
and the nmos one from x = 300 to 3910 at y = 235 to 885. The poly record is one comb whose eight vertical \
stripes, 150 nm wide, start at x = 560 + 420 k for k = 0 to 7 and run from y = 105 to 2615, so each stripe \
crosses both rectangles. A gate is the overlap of one stripe with one rectangle, and its W and L are the \
rectangle's height and the stripe's width.

LOD left is the gate's left x minus the rectangle's left x, and LOD right is the rectangle's right x minus \
the gate's right x. Both rectangles are plain, so every cut across a gate gives the same lengths and no \
width weighting enters. The n-well record is one rectangle from (-190, 1305) to (4330, 2910). A pmos gate \
lies inside it, and its well distance is the smallest of its distances to the four edges, which is always \
the bottom edge at y = 1305. An nmos gate lies below it within its x range, so its well distance is 1305 \
minus the gate's top y.

Finger names follow the order of the measure step (type, then gate x0, then y0). The comments give the \
arithmetic in nanometres. The cell is symmetric, so fingers F1 and F8 (and F9 and F16) carry each other's \
lengths mirrored.
"""

[records]
nwell = [
    [[-190, 1305], [4330, 1305], [4330, 2910], [-190, 2910], [-190, 1305]],
]
diff = [
    [[300, 1485], [3910, 1485], [3910, 2485], [300, 2485], [300, 1485]],
    [[300, 235], [3910, 235], [3910, 885], [300, 885], [300, 235]],
]
poly = [
    [[3650, 2615], [3500, 2615], [3500, 1325], [3230, 1325], [3230, 2615], [3080, 2615], [3080, 1325], [2810, 1325], [2810, 2615], [2660, 2615], [2660, 1325], [2390, 1325], [2390, 2615], [2240, 2615], [2240, 1325], [1970, 1325], [1970, 2615], [1820, 2615], [1820, 1325], [1550, 1325], [1550, 2615], [1400, 2615], [1400, 1325], [1130, 1325], [1130, 2615], [980, 2615], [980, 1325], [710, 1325], [710, 2615], [560, 2615], [560, 105], [710, 105], [710, 995], [980, 995], [980, 105], [1130, 105], [1130, 995], [1400, 995], [1400, 105], [1550, 105], [1550, 995], [1820, 995], [1820, 105], [1970, 105], [1970, 995], [2240, 995], [2240, 105], [2390, 105], [2390, 995], [2660, 995], [2660, 105], [2810, 105], [2810, 995], [3080, 995], [3080, 105], [3230, 105], [3230, 995], [3500, 995], [3500, 105], [3650, 105], [3650, 2615]],
]

[[finger]]
name = "F1"
type = "nmos"
gate_um = [0.560, 0.235, 0.710, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 710 - 560
lod_left_um = 0.260  # 560 - 300
lod_right_um = 3.200  # 3910 - 710
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F2"
type = "nmos"
gate_um = [0.980, 0.235, 1.130, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 1130 - 980
lod_left_um = 0.680  # 980 - 300
lod_right_um = 2.780  # 3910 - 1130
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F3"
type = "nmos"
gate_um = [1.400, 0.235, 1.550, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 1550 - 1400
lod_left_um = 1.100  # 1400 - 300
lod_right_um = 2.360  # 3910 - 1550
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F4"
type = "nmos"
gate_um = [1.820, 0.235, 1.970, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 1970 - 1820
lod_left_um = 1.520  # 1820 - 300
lod_right_um = 1.940  # 3910 - 1970
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F5"
type = "nmos"
gate_um = [2.240, 0.235, 2.390, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 2390 - 2240
lod_left_um = 1.940  # 2240 - 300
lod_right_um = 1.520  # 3910 - 2390
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F6"
type = "nmos"
gate_um = [2.660, 0.235, 2.810, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 2810 - 2660
lod_left_um = 2.360  # 2660 - 300
lod_right_um = 1.100  # 3910 - 2810
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F7"
type = "nmos"
gate_um = [3.080, 0.235, 3.230, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 3230 - 3080
lod_left_um = 2.780  # 3080 - 300
lod_right_um = 0.680  # 3910 - 3230
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F8"
type = "nmos"
gate_um = [3.500, 0.235, 3.650, 0.885]
w_um = 0.650  # 885 - 235
l_um = 0.150  # 3650 - 3500
lod_left_um = 3.200  # 3500 - 300
lod_right_um = 0.260  # 3910 - 3650
well_um = 0.420  # 1305 - 885 to the bottom edge above the gate

[[finger]]
name = "F9"
type = "pmos"
gate_um = [0.560, 1.485, 0.710, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 710 - 560
lod_left_um = 0.260  # 560 - 300
lod_right_um = 3.200  # 3910 - 710
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 750, right 3620)

[[finger]]
name = "F10"
type = "pmos"
gate_um = [0.980, 1.485, 1.130, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 1130 - 980
lod_left_um = 0.680  # 980 - 300
lod_right_um = 2.780  # 3910 - 1130
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 1170, right 3200)

[[finger]]
name = "F11"
type = "pmos"
gate_um = [1.400, 1.485, 1.550, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 1550 - 1400
lod_left_um = 1.100  # 1400 - 300
lod_right_um = 2.360  # 3910 - 1550
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 1590, right 2780)

[[finger]]
name = "F12"
type = "pmos"
gate_um = [1.820, 1.485, 1.970, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 1970 - 1820
lod_left_um = 1.520  # 1820 - 300
lod_right_um = 1.940  # 3910 - 1970
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 2010, right 2360)

[[finger]]
name = "F13"
type = "pmos"
gate_um = [2.240, 1.485, 2.390, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 2390 - 2240
lod_left_um = 1.940  # 2240 - 300
lod_right_um = 1.520  # 3910 - 2390
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 2430, right 1940)

[[finger]]
name = "F14"
type = "pmos"
gate_um = [2.660, 1.485, 2.810, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 2810 - 2660
lod_left_um = 2.360  # 2660 - 300
lod_right_um = 1.100  # 3910 - 2810
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 2850, right 1520)

[[finger]]
name = "F15"
type = "pmos"
gate_um = [3.080, 1.485, 3.230, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 3230 - 3080
lod_left_um = 2.780  # 3080 - 300
lod_right_um = 0.680  # 3910 - 3230
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 3270, right 1100)

[[finger]]
name = "F16"
type = "pmos"
gate_um = [3.500, 1.485, 3.650, 2.485]
w_um = 1.000  # 2485 - 1485
l_um = 0.150  # 3650 - 3500
lod_left_um = 3.200  # 3500 - 300
lod_right_um = 0.260  # 3910 - 3650
well_um = 0.180  # 1485 - 1305 to the bottom edge, the nearest (top 425, left 3690, right 680)
