# Paths

Written by `mostrain paths` at commit a9ea8cb. Each nominal library holds the worst 10 paths to distinct endpoints of each design that it can hold. A whole path passes within 10 % of OpenSTA's delay and a stage alone within 5 % or 2 ps of `report_dcalc`. A three-state stage alone runs at OpenSTA's load less its own capacitance with the driver off, the load outside the cell. Delays are in ps.

| library | corner | design | paths | worst path | worst stage alone | seconds |
|---|---|---|---|---|---|---|
| hd | tt_m40 | six | 10 | -3.83 % | +0.64 ps (inv_8 A rise to Y fall) | 297 |
| hd | tt_m40 | pair | 2 | +1.49 % | +0.41 ps (inv_8 A rise to Y fall) | 7 |
| hd | tt_m40 | bus | 1 | -9.14 % | +0.16 ps (inv_8 A rise to Y fall) | 1 |
| hd | tt_025 | six | 10 | -3.97 % | +0.52 ps (inv_8 A rise to Y fall) | 282 |
| hd | tt_025 | pair | 2 | +1.23 % | +0.27 ps (inv_8 A rise to Y fall) | 6 |
| hd | tt_025 | bus | 1 | -9.41 % | +0.22 ps (inv_8 A rise to Y fall) | 1 |
| hd | tt_100 | six | 10 | -4.25 % | +0.31 ps (inv_8 A rise to Y fall) | 285 |
| hd | tt_100 | pair | 2 | +0.74 % | +0.16 ps (inv_8 A rise to Y fall) | 7 |
| hd | tt_100 | bus | 1 | -9.68 % | +0.21 ps (inv_8 A rise to Y fall) | 1 |
| hd | tt_125 | six | 10 | -4.29 % | +0.24 ps (inv_8 A rise to Y fall) | 274 |
| hd | tt_125 | pair | 2 | +0.57 % | +0.14 ps (inv_8 A rise to Y fall) | 7 |
| hd | tt_125 | bus | 1 | -9.52 % | +0.21 ps (inv_8 A rise to Y fall) | 1 |
| hdll | tt_m40 | six | 10 | -3.00 % | +0.66 ps (inv_8 A rise to Y fall) | 273 |
| hdll | tt_m40 | pair | 2 | +2.61 % | +0.57 ps (inv_8 A rise to Y fall) | 8 |
| hdll | tt_m40 | bus | 1 | -8.50 % | +0.09 ps (inv_8 A rise to Y fall) | 1 |
| hdll | tt_025 | six | 10 | -3.30 % | +0.60 ps (inv_8 A rise to Y fall) | 310 |
| hdll | tt_025 | pair | 2 | +2.56 % | +0.49 ps (inv_8 A rise to Y fall) | 8 |
| hdll | tt_025 | bus | 1 | -8.74 % | +0.15 ps (inv_8 A rise to Y fall) | 1 |
| hdll | tt_100 | six | 10 | -3.65 % | +0.53 ps (inv_8 A rise to Y fall) | 310 |
| hdll | tt_100 | pair | 2 | +2.28 % | +0.41 ps (inv_8 A rise to Y fall) | 7 |
| hdll | tt_100 | bus | 1 | -9.18 % | +0.17 ps (inv_8 A rise to Y fall) | 1 |
| hdll | tt_125 | six | 10 | -3.71 % | +0.50 ps (inv_8 A rise to Y fall) | 316 |
| hdll | tt_125 | pair | 2 | +2.15 % | +0.39 ps (inv_8 A rise to Y fall) | 7 |
| hdll | tt_125 | bus | 1 | -9.16 % | +0.16 ps (inv_8 A rise to Y fall) | 1 |

The hooked libraries are mapped and their SDF is read back, and their paths are not timed in this release.

| library | hook | corner | design | arrivals moved on reading | hand check of one IOPATH |
|---|---|---|---|---|---|
| hd | mulu0 | tt_m40 | six | 2 | _04_ A1_N to Y rise 503.402 ps against 503.402 ps |
| hd | mulu0 | tt_m40 | pair | 4 | _0_ A to Y rise 575.802 ps against 575.803 ps |
| hd | mulu0 | tt_m40 | bus | 0 | u0 A to Z rise 289.926 ps against 289.926 ps |
| hd | mulu0 | tt_025 | six | 4 | _04_ A1_N to Y rise 467.484 ps against 467.484 ps |
| hd | mulu0 | tt_025 | pair | 4 | _0_ A to Y rise 520.762 ps against 520.762 ps |
| hd | mulu0 | tt_025 | bus | 0 | u0 A to Z rise 267.478 ps against 267.478 ps |
| hd | mulu0 | tt_100 | six | 4 | _04_ A1_N to Y rise 438.931 ps against 438.931 ps |
| hd | mulu0 | tt_100 | pair | 4 | _0_ B to Y rise 469.726 ps against 469.726 ps |
| hd | mulu0 | tt_100 | bus | 0 | u0 A to Z rise 247.930 ps against 247.930 ps |
| hd | mulu0 | tt_125 | six | 4 | _04_ A1_N to Y rise 431.712 ps against 431.712 ps |
| hd | mulu0 | tt_125 | pair | 4 | _0_ B to Y rise 456.909 ps against 456.909 ps |
| hd | mulu0 | tt_125 | bus | 0 | u0 A to Z rise 242.244 ps against 242.244 ps |
| hd | delvto | tt_m40 | six | 2 | _04_ A1_N to Y rise 506.236 ps against 506.236 ps |
| hd | delvto | tt_m40 | pair | 4 | _0_ A to Y rise 577.579 ps against 577.579 ps |
| hd | delvto | tt_m40 | bus | 0 | u0 A to Z rise 291.934 ps against 291.934 ps |
| hd | delvto | tt_025 | six | 3 | _04_ A1_N to Y rise 464.890 ps against 464.890 ps |
| hd | delvto | tt_025 | pair | 4 | _0_ A to Y rise 520.790 ps against 520.790 ps |
| hd | delvto | tt_025 | bus | 0 | u0 A to Z rise 267.017 ps against 267.017 ps |
| hd | delvto | tt_100 | six | 4 | _04_ A1_N to Y rise 432.664 ps against 432.664 ps |
| hd | delvto | tt_100 | pair | 4 | _0_ B to Y rise 468.419 ps against 468.419 ps |
| hd | delvto | tt_100 | bus | 0 | u0 A to Z rise 245.783 ps against 245.783 ps |
| hd | delvto | tt_125 | six | 4 | _04_ A1_N to Y rise 424.597 ps against 424.597 ps |
| hd | delvto | tt_125 | pair | 4 | _0_ B to Y rise 455.313 ps against 455.313 ps |
| hd | delvto | tt_125 | bus | 0 | u0 A to Z rise 239.685 ps against 239.685 ps |
| hd | idmult | tt_m40 | six | 2 | _04_ A1_N to Y rise 499.904 ps against 499.904 ps |
| hd | idmult | tt_m40 | pair | 4 | _0_ A to Y rise 574.492 ps against 574.492 ps |
| hd | idmult | tt_m40 | bus | 0 | u0 A to Z rise 288.318 ps against 288.318 ps |
| hd | idmult | tt_025 | six | 4 | _04_ A1_N to Y rise 464.478 ps against 464.478 ps |
| hd | idmult | tt_025 | pair | 4 | _0_ A to Y rise 519.552 ps against 519.552 ps |
| hd | idmult | tt_025 | bus | 0 | u0 A to Z rise 266.045 ps against 266.045 ps |
| hd | idmult | tt_100 | six | 4 | _04_ A1_N to Y rise 436.458 ps against 436.458 ps |
| hd | idmult | tt_100 | pair | 4 | _0_ B to Y rise 468.769 ps against 468.769 ps |
| hd | idmult | tt_100 | bus | 0 | u0 A to Z rise 246.689 ps against 246.689 ps |
| hd | idmult | tt_125 | six | 4 | _04_ A1_N to Y rise 429.406 ps against 429.406 ps |
| hd | idmult | tt_125 | pair | 4 | _0_ B to Y rise 455.988 ps against 455.988 ps |
| hd | idmult | tt_125 | bus | 0 | u0 A to Z rise 241.065 ps against 241.065 ps |
| hdll | mulu0 | tt_m40 | six | 2 | _04_ A1_N to Y rise 554.480 ps against 554.480 ps |
| hdll | mulu0 | tt_m40 | pair | 4 | _0_ A to Y rise 587.532 ps against 587.532 ps |
| hdll | mulu0 | tt_m40 | bus | 0 | u0 A to Z rise 310.127 ps against 310.127 ps |
| hdll | mulu0 | tt_025 | six | 2 | _04_ A1_N to Y rise 558.470 ps against 558.470 ps |
| hdll | mulu0 | tt_025 | pair | 4 | _0_ A to Y rise 576.943 ps against 576.943 ps |
| hdll | mulu0 | tt_025 | bus | 0 | u0 A to Z rise 309.952 ps against 309.952 ps |
| hdll | mulu0 | tt_100 | six | 4 | _04_ A1_N to Y rise 552.710 ps against 552.710 ps |
| hdll | mulu0 | tt_100 | pair | 4 | _0_ A to Y rise 553.877 ps against 553.877 ps |
| hdll | mulu0 | tt_100 | bus | 0 | u0 A to Z rise 303.502 ps against 303.502 ps |
| hdll | mulu0 | tt_125 | six | 4 | _04_ A1_N to Y rise 549.039 ps against 549.039 ps |
| hdll | mulu0 | tt_125 | pair | 4 | _0_ A to Y rise 544.589 ps against 544.589 ps |
| hdll | mulu0 | tt_125 | bus | 0 | u0 A to Z rise 300.133 ps against 300.133 ps |
| hdll | delvto | tt_m40 | six | 0 | _04_ A1_N to Y rise 558.126 ps against 558.126 ps |
| hdll | delvto | tt_m40 | pair | 4 | _0_ A to Y rise 588.833 ps against 588.833 ps |
| hdll | delvto | tt_m40 | bus | 0 | u0 A to Z rise 311.532 ps against 311.532 ps |
| hdll | delvto | tt_025 | six | 2 | _04_ A1_N to Y rise 557.889 ps against 557.889 ps |
| hdll | delvto | tt_025 | pair | 4 | _0_ A to Y rise 576.936 ps against 576.936 ps |
| hdll | delvto | tt_025 | bus | 0 | u0 A to Z rise 309.757 ps against 309.757 ps |
| hdll | delvto | tt_100 | six | 4 | _04_ A1_N to Y rise 548.490 ps against 548.490 ps |
| hdll | delvto | tt_100 | pair | 4 | _0_ A to Y rise 552.739 ps against 552.739 ps |
| hdll | delvto | tt_100 | bus | 0 | u0 A to Z rise 301.895 ps against 301.895 ps |
| hdll | delvto | tt_125 | six | 4 | _04_ A1_N to Y rise 543.830 ps against 543.830 ps |
| hdll | delvto | tt_125 | pair | 4 | _0_ A to Y rise 543.154 ps against 543.154 ps |
| hdll | delvto | tt_125 | bus | 0 | u0 A to Z rise 298.131 ps against 298.131 ps |
| hdll | idmult | tt_m40 | six | 2 | _04_ A1_N to Y rise 554.690 ps against 554.690 ps |
| hdll | idmult | tt_m40 | pair | 4 | _0_ A to Y rise 587.502 ps against 587.502 ps |
| hdll | idmult | tt_m40 | bus | 0 | u0 A to Z rise 310.151 ps against 310.151 ps |
| hdll | idmult | tt_025 | six | 2 | _04_ A1_N to Y rise 558.194 ps against 558.194 ps |
| hdll | idmult | tt_025 | pair | 4 | _0_ A to Y rise 576.753 ps against 576.753 ps |
| hdll | idmult | tt_025 | bus | 0 | u0 A to Z rise 309.781 ps against 309.781 ps |
| hdll | idmult | tt_100 | six | 4 | _04_ A1_N to Y rise 552.213 ps against 552.213 ps |
| hdll | idmult | tt_100 | pair | 4 | _0_ A to Y rise 553.611 ps against 553.611 ps |
| hdll | idmult | tt_100 | bus | 0 | u0 A to Z rise 303.258 ps against 303.258 ps |
| hdll | idmult | tt_125 | six | 4 | _04_ A1_N to Y rise 548.517 ps against 548.517 ps |
| hdll | idmult | tt_125 | pair | 4 | _0_ A to Y rise 544.307 ps against 544.307 ps |
| hdll | idmult | tt_125 | bus | 0 | u0 A to Z rise 299.878 ps against 299.878 ps |

## hd tt_m40 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _25_ | rise | 1409.1 | 1374.0 | -2.49 % | none |
| _27_ | _26_ | rise | 1409.1 | 1374.0 | -2.49 % | none |
| _27_ | _24_ | fall | 1377.5 | 1347.9 | -2.15 % | none |
| _27_ | _23_ | fall | 1377.5 | 1346.9 | -2.23 % | none |
| _27_ | _19_ | rise | 1394.7 | 1362.8 | -2.29 % | none |
| _27_ | _20_ | rise | 1394.7 | 1362.8 | -2.29 % | none |
| _27_ | _21_ | rise | 1394.7 | 1362.8 | -2.29 % | none |
| _27_ | _22_ | rise | 1394.7 | 1362.8 | -2.29 % | none |
| _27_ | _18_ | rise | 1367.2 | 1314.7 | -3.83 % | none |
| _23_ | p[0] | fall | 417.7 | 416.9 | -0.19 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 9.38 | 438.4 | 439.0 | 429.8 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 64.8 | 6.71 | 235.0 | 235.3 | 231.9 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 221.8 | 18.71 | 477.0 | 477.6 | 458.5 |
| _05_ | inv_8 | A rise to Y fall | none | 490.6 | 33.07 | 91.2 | 91.9 | 85.9 |
| _07_ | xnor2_1 | A fall to Y rise | !B | 91.0 | 2.13 | 167.6 | 167.8 | 167.8 |
| _16_ | xnor2_1 | A fall to Y rise | !B | 91.0 | 2.13 | 167.6 | 167.8 | 167.8 |
| _08_ | xnor2_1 | B fall to Y fall | A | 91.0 | 2.13 | 136.0 | 136.1 | 141.1 |
| _09_ | xnor2_1 | B fall to Y fall | A | 91.0 | 2.13 | 136.0 | 136.0 | 140.8 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 91.0 | 2.13 | 153.2 | 153.0 | 156.1 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 91.0 | 2.13 | 153.2 | 153.0 | 156.1 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 91.0 | 2.13 | 153.2 | 153.0 | 156.1 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 91.0 | 2.13 | 153.2 | 153.0 | 156.1 |
| drive0 | einvp_2 | A fall to Z rise | TE | 91.0 | 11.00 | 125.6 | 125.6 | 106.7 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 417.7 | 416.9 | 416.9 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 476.965 ps against 476.965 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _24_/D | fall | 1377.5 | 1294.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _23_/D | fall | 1377.5 | 1294.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hd tt_m40 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a | y | rise | 1286.5 | 1305.7 | +1.49 % | none |
| a | w | rise | 817.8 | 825.0 | +0.88 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | A fall to Y rise | !B | 350.0 | 18.71 | 567.4 | 567.2 | 566.3 |
| _4_ | inv_8 | A rise to Y fall | none | 495.3 | 8.74 | 44.3 | 44.7 | 39.8 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 66.1 | 18.71 | 440.0 | 440.4 | 466.1 |
| _5_ | inv_8 | A rise to Y fall | none | 495.3 | 4.37 | 31.7 | 32.1 | 16.3 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 59.4 | 5.00 | 203.1 | 203.3 | 217.1 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 66.1 | 5.00 | 206.1 | 206.4 | 218.9 |

SDF read back: the IOPATH of _0_ A to Y rise is 567.378 ps against 567.378 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | a | y | rise | 1022.8 | 1286.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | a | w | rise | 554.1 | 817.8 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| min | e | w | fall | 269.1 | 127.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 269.1 | 127.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hd tt_m40 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 314.4 | 285.7 | -9.14 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 27.57 | 278.4 | 278.3 | 245.9 |
| _0_ | inv_8 | A rise to Y fall | none | 298.9 | 5.00 | 36.0 | 36.1 | 39.8 |

SDF read back: the IOPATH of u0 A to Z rise is 278.440 ps against 278.440 ps from `report_dcalc`.
No worst arrival moved on reading.

## hd tt_025 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _26_ | fall | 1320.3 | 1292.0 | -2.15 % | 1253.4 |
| _27_ | _24_ | fall | 1318.0 | 1288.1 | -2.27 % | 1250.9 |
| _27_ | _23_ | fall | 1318.0 | 1287.0 | -2.36 % | 1250.9 |
| _27_ | _25_ | fall | 1320.3 | 1292.0 | -2.15 % | 1253.4 |
| _27_ | _19_ | rise | 1324.0 | 1296.8 | -2.05 % | 1248.9 |
| _27_ | _20_ | rise | 1324.0 | 1296.8 | -2.05 % | 1248.9 |
| _27_ | _21_ | rise | 1324.0 | 1296.8 | -2.05 % | 1248.9 |
| _27_ | _22_ | rise | 1324.0 | 1296.8 | -2.05 % | 1248.9 |
| _27_ | _18_ | rise | 1301.7 | 1250.0 | -3.97 % | 1214.4 |
| _23_ | p[0] | fall | 412.7 | 412.9 | +0.05 % | 386.0 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 9.62 | 436.0 | 436.6 | 426.5 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 70.8 | 6.90 | 218.0 | 218.5 | 215.6 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 209.8 | 19.15 | 443.6 | 444.1 | 431.4 |
| _05_ | inv_8 | A rise to Y fall | none | 460.5 | 33.75 | 86.4 | 87.0 | 77.9 |
| _16_ | xnor2_1 | A fall to Y fall | B | 93.7 | 2.15 | 136.2 | 136.3 | 140.6 |
| _08_ | xnor2_1 | B fall to Y fall | A | 93.7 | 2.15 | 134.0 | 134.0 | 136.0 |
| _09_ | xnor2_1 | B fall to Y fall | A | 93.7 | 2.15 | 134.0 | 134.0 | 135.6 |
| _07_ | xnor2_1 | A fall to Y fall | B | 93.7 | 2.15 | 136.2 | 136.3 | 140.6 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 93.7 | 2.15 | 139.9 | 139.7 | 141.7 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 93.7 | 2.15 | 139.9 | 139.7 | 141.7 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 93.7 | 2.15 | 139.9 | 139.7 | 141.7 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 93.7 | 2.15 | 139.9 | 139.7 | 141.7 |
| drive0 | einvp_2 | A fall to Z rise | TE | 93.7 | 11.81 | 117.7 | 117.6 | 96.6 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 412.7 | 412.9 | 412.9 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 443.603 ps against 443.603 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _26_/D | fall | 1320.3 | 1250.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | _27_/CLK | _24_/D | fall | 1318.0 | 1242.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _23_/D | fall | 1318.0 | 1242.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _25_/D | fall | 1320.3 | 1250.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |

## hd tt_025 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a | y | rise | 1166.5 | 1180.9 | +1.23 % | 1123.6 |
| a | w | rise | 739.2 | 744.2 | +0.67 % | 718.3 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | A fall to Y rise | !B | 350.0 | 19.15 | 513.0 | 512.8 | 516.4 |
| _4_ | inv_8 | A rise to Y fall | none | 466.2 | 8.97 | 39.1 | 39.3 | 31.4 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 66.5 | 19.15 | 403.5 | 404.0 | 428.2 |
| _5_ | inv_8 | A rise to Y fall | none | 466.2 | 4.48 | 26.7 | 27.0 | 10.4 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 59.1 | 5.00 | 184.2 | 184.6 | 194.4 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 66.5 | 5.00 | 187.1 | 187.5 | 196.3 |

SDF read back: the IOPATH of _0_ A to Y rise is 513.015 ps against 513.015 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | a | y | rise | 943.6 | 1166.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | a | w | rise | 516.3 | 739.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| min | e | w | fall | 247.3 | 128.4 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 247.3 | 128.4 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hd tt_025 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 289.2 | 262.0 | -9.41 % | 259.8 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 28.80 | 256.9 | 256.9 | 227.2 |
| _0_ | inv_8 | A rise to Y fall | none | 284.2 | 5.00 | 32.3 | 32.5 | 34.7 |

SDF read back: the IOPATH of u0 A to Z rise is 256.891 ps against 256.891 ps from `report_dcalc`.
No worst arrival moved on reading.

## hd tt_100 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _26_ | fall | 1273.9 | 1243.4 | -2.39 % | 1227.7 |
| _27_ | _24_ | fall | 1273.6 | 1241.1 | -2.55 % | 1227.2 |
| _27_ | _23_ | fall | 1273.6 | 1239.9 | -2.64 % | 1227.2 |
| _27_ | _25_ | fall | 1273.9 | 1243.4 | -2.39 % | 1227.7 |
| _27_ | _19_ | rise | 1268.8 | 1237.3 | -2.48 % | 1214.9 |
| _27_ | _20_ | rise | 1268.8 | 1237.3 | -2.48 % | 1214.9 |
| _27_ | _21_ | rise | 1268.8 | 1237.3 | -2.48 % | 1214.9 |
| _27_ | _22_ | rise | 1268.8 | 1237.3 | -2.48 % | 1214.9 |
| _27_ | _18_ | rise | 1251.1 | 1197.9 | -4.25 % | 1184.2 |
| _23_ | p[0] | fall | 407.9 | 408.1 | +0.05 % | 390.7 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 9.89 | 434.3 | 434.9 | 424.1 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 77.8 | 7.10 | 203.1 | 203.3 | 199.9 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 201.4 | 19.67 | 417.3 | 417.6 | 406.7 |
| _05_ | inv_8 | A rise to Y fall | none | 439.3 | 34.54 | 86.8 | 87.1 | 78.4 |
| _16_ | xnor2_1 | A fall to Y fall | B | 95.2 | 2.18 | 132.5 | 132.6 | 134.3 |
| _08_ | xnor2_1 | B fall to Y fall | A | 95.2 | 2.18 | 132.1 | 132.2 | 131.2 |
| _09_ | xnor2_1 | B fall to Y fall | A | 95.2 | 2.18 | 132.1 | 132.2 | 130.8 |
| _07_ | xnor2_1 | A fall to Y fall | B | 95.2 | 2.18 | 132.5 | 132.6 | 134.3 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.2 | 2.18 | 127.3 | 127.1 | 127.4 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.2 | 2.18 | 127.3 | 127.1 | 127.4 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.2 | 2.18 | 127.3 | 127.1 | 127.4 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.2 | 2.18 | 127.3 | 127.1 | 127.4 |
| drive0 | einvp_2 | A fall to Z rise | TE | 95.2 | 12.62 | 109.7 | 109.6 | 87.0 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 407.9 | 408.1 | 408.1 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 417.276 ps against 417.276 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _26_/D | fall | 1273.9 | 1216.0 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | _27_/CLK | _24_/D | fall | 1273.6 | 1206.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _23_/D | fall | 1273.6 | 1206.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _25_/D | fall | 1273.9 | 1216.0 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |

## hd tt_100 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| b | y | rise | 1074.4 | 1082.4 | +0.74 % | 1032.1 |
| b | w | rise | 674.4 | 676.3 | +0.29 % | 651.5 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | B fall to Y rise | !A | 350.0 | 19.67 | 463.0 | 462.8 | 461.5 |
| _4_ | inv_8 | A rise to Y fall | none | 447.3 | 9.24 | 41.1 | 41.2 | 38.6 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 66.8 | 19.67 | 373.1 | 373.1 | 384.6 |
| _5_ | inv_8 | A rise to Y fall | none | 447.3 | 4.62 | 29.4 | 29.6 | 23.0 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 59.3 | 5.00 | 167.8 | 167.9 | 174.8 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 66.8 | 5.00 | 170.3 | 170.4 | 176.3 |

SDF read back: the IOPATH of _0_ B to Y rise is 463.039 ps against 463.039 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | b | y | rise | 897.7 | 1074.4 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | b | w | rise | 497.7 | 674.4 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | e | w | fall | 225.6 | 128.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 225.6 | 128.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hd tt_100 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 270.7 | 244.5 | -9.68 % | 245.8 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 30.11 | 238.1 | 238.1 | 209.4 |
| _0_ | inv_8 | A rise to Y fall | none | 274.4 | 5.00 | 32.6 | 32.8 | 35.1 |

SDF read back: the IOPATH of u0 A to Z rise is 238.103 ps against 238.103 ps from `report_dcalc`.
No worst arrival moved on reading.

## hd tt_125 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _24_ | fall | 1263.1 | 1230.1 | -2.62 % | none |
| _27_ | _23_ | fall | 1263.1 | 1228.9 | -2.71 % | none |
| _27_ | _26_ | fall | 1262.9 | 1231.9 | -2.46 % | none |
| _27_ | _25_ | fall | 1262.9 | 1231.9 | -2.46 % | none |
| _27_ | _19_ | rise | 1255.0 | 1223.5 | -2.51 % | none |
| _27_ | _20_ | rise | 1255.0 | 1223.5 | -2.51 % | none |
| _27_ | _21_ | rise | 1255.0 | 1223.5 | -2.51 % | none |
| _27_ | _22_ | rise | 1255.0 | 1223.5 | -2.51 % | none |
| _27_ | _18_ | rise | 1238.5 | 1185.3 | -4.29 % | none |
| _23_ | p[0] | fall | 406.8 | 407.0 | +0.07 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 9.98 | 434.1 | 434.7 | 423.8 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 80.2 | 7.17 | 198.6 | 198.7 | 195.3 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 199.5 | 19.84 | 410.7 | 411.0 | 400.1 |
| _05_ | inv_8 | A rise to Y fall | none | 434.5 | 34.80 | 88.0 | 88.2 | 80.7 |
| _08_ | xnor2_1 | B fall to Y fall | A | 95.9 | 2.19 | 131.8 | 131.9 | 130.2 |
| _09_ | xnor2_1 | B fall to Y fall | A | 95.9 | 2.19 | 131.8 | 131.9 | 129.7 |
| _16_ | xnor2_1 | A fall to Y fall | B | 95.9 | 2.19 | 131.6 | 131.8 | 132.7 |
| _07_ | xnor2_1 | A fall to Y fall | B | 95.9 | 2.19 | 131.6 | 131.8 | 132.7 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.9 | 2.19 | 123.7 | 123.7 | 123.6 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.9 | 2.19 | 123.7 | 123.7 | 123.6 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.9 | 2.19 | 123.7 | 123.7 | 123.6 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 95.9 | 2.19 | 123.7 | 123.7 | 123.6 |
| drive0 | einvp_2 | A fall to Z rise | TE | 95.9 | 12.77 | 107.2 | 107.1 | 84.4 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 406.8 | 407.0 | 407.0 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 410.680 ps against 410.680 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _24_/D | fall | 1263.1 | 1198.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _23_/D | fall | 1263.1 | 1198.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _26_/D | fall | 1262.9 | 1208.4 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | _27_/CLK | _25_/D | fall | 1262.9 | 1208.4 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |

## hd tt_125 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| b | y | rise | 1052.6 | 1058.6 | +0.57 % | none |
| b | w | rise | 658.7 | 659.7 | +0.15 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | B fall to Y rise | !A | 350.0 | 19.84 | 450.4 | 450.1 | 447.0 |
| _4_ | inv_8 | A rise to Y fall | none | 443.7 | 9.33 | 42.8 | 42.9 | 42.0 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 67.6 | 19.84 | 364.8 | 364.8 | 372.4 |
| _5_ | inv_8 | A rise to Y fall | none | 443.7 | 4.66 | 31.4 | 31.5 | 27.8 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 60.1 | 5.00 | 163.2 | 163.3 | 169.4 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 67.6 | 5.00 | 165.5 | 165.6 | 170.7 |

SDF read back: the IOPATH of _0_ B to Y rise is 450.381 ps against 450.381 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | b | y | rise | 888.2 | 1052.6 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | b | w | rise | 494.3 | 658.7 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | e | w | fall | 219.3 | 129.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 219.3 | 129.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hd tt_125 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 266.1 | 240.7 | -9.52 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 30.43 | 232.6 | 232.7 | 204.6 |
| _0_ | inv_8 | A rise to Y fall | none | 271.9 | 5.00 | 33.4 | 33.6 | 36.1 |

SDF read back: the IOPATH of u0 A to Z rise is 232.636 ps against 232.636 ps from `report_dcalc`.
No worst arrival moved on reading.

## hdll tt_m40 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _25_ | rise | 1535.7 | 1513.4 | -1.45 % | none |
| _27_ | _26_ | rise | 1535.7 | 1513.4 | -1.45 % | none |
| _27_ | _24_ | fall | 1502.6 | 1486.2 | -1.09 % | none |
| _27_ | _23_ | fall | 1502.6 | 1486.1 | -1.10 % | none |
| _27_ | _19_ | rise | 1519.2 | 1498.9 | -1.34 % | none |
| _27_ | _20_ | rise | 1519.2 | 1498.9 | -1.34 % | none |
| _27_ | _21_ | rise | 1519.2 | 1498.9 | -1.34 % | none |
| _27_ | _22_ | rise | 1519.2 | 1498.9 | -1.34 % | none |
| _27_ | _18_ | rise | 1495.3 | 1450.4 | -3.00 % | none |
| _23_ | p[0] | fall | 444.7 | 443.2 | -0.33 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 10.12 | 468.6 | 469.5 | 458.7 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 90.8 | 7.29 | 259.3 | 259.6 | 262.0 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 320.2 | 20.33 | 529.3 | 531.1 | 517.8 |
| _05_ | inv_8 | A rise to Y fall | none | 715.4 | 35.60 | 98.4 | 99.1 | 91.0 |
| _07_ | xnor2_1 | A fall to Y rise | !B | 131.4 | 2.06 | 180.0 | 180.2 | 183.9 |
| _16_ | xnor2_1 | A fall to Y rise | !B | 131.4 | 2.06 | 180.0 | 180.2 | 183.9 |
| _08_ | xnor2_1 | B fall to Y fall | A | 131.4 | 2.06 | 147.0 | 147.1 | 155.9 |
| _09_ | xnor2_1 | B fall to Y fall | A | 131.4 | 2.06 | 147.0 | 147.1 | 155.7 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 131.4 | 2.06 | 163.6 | 163.6 | 168.6 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 131.4 | 2.06 | 163.6 | 163.6 | 168.6 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 131.4 | 2.06 | 163.6 | 163.6 | 168.6 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 131.4 | 2.06 | 163.6 | 163.6 | 168.6 |
| drive0 | einvp_2 | A fall to Z rise | TE | 131.4 | 11.63 | 139.7 | 139.7 | 119.5 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 444.7 | 443.2 | 443.2 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 529.324 ps against 529.324 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _24_/D | fall | 1502.6 | 1410.0 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _23_/D | fall | 1502.6 | 1410.0 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hdll tt_m40 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a | y | rise | 1368.4 | 1404.1 | +2.61 % | none |
| a | w | rise | 846.9 | 862.3 | +1.82 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | A fall to Y rise | !B | 350.0 | 20.33 | 579.6 | 579.6 | 587.2 |
| _4_ | inv_8 | A rise to Y fall | none | 722.2 | 9.52 | 47.2 | 47.8 | 40.7 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 95.2 | 20.33 | 491.4 | 491.9 | 529.0 |
| _5_ | inv_8 | A rise to Y fall | none | 722.3 | 4.76 | 33.6 | 33.9 | 14.8 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 85.5 | 5.00 | 216.6 | 216.9 | 232.3 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 95.2 | 5.00 | 220.1 | 220.4 | 234.3 |

SDF read back: the IOPATH of _0_ A to Y rise is 579.565 ps against 579.565 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | a | y | rise | 1098.2 | 1368.4 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | a | w | rise | 576.7 | 846.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| min | e | w | fall | 246.4 | 115.1 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 246.4 | 115.1 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hdll tt_m40 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 338.0 | 309.3 | -8.50 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 29.91 | 300.4 | 300.3 | 268.3 |
| _0_ | inv_8 | A rise to Y fall | none | 440.4 | 5.00 | 37.6 | 37.7 | 41.0 |

SDF read back: the IOPATH of u0 A to Z rise is 300.421 ps against 300.421 ps from `report_dcalc`.
No worst arrival moved on reading.

## hdll tt_025 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _25_ | rise | 1543.4 | 1515.9 | -1.78 % | 1391.5 |
| _27_ | _26_ | rise | 1543.4 | 1515.9 | -1.78 % | 1391.5 |
| _27_ | _24_ | fall | 1516.8 | 1494.7 | -1.46 % | 1367.8 |
| _27_ | _23_ | fall | 1516.8 | 1493.7 | -1.53 % | 1367.8 |
| _27_ | _19_ | rise | 1526.3 | 1503.6 | -1.49 % | 1368.4 |
| _27_ | _20_ | rise | 1526.3 | 1503.6 | -1.49 % | 1368.4 |
| _27_ | _21_ | rise | 1526.3 | 1503.6 | -1.49 % | 1368.4 |
| _27_ | _22_ | rise | 1526.3 | 1503.6 | -1.49 % | 1368.4 |
| _27_ | _18_ | rise | 1505.1 | 1455.4 | -3.30 % | 1329.9 |
| _23_ | p[0] | fall | 447.1 | 445.8 | -0.29 % | 402.7 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 10.35 | 474.4 | 475.0 | 463.7 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 101.4 | 7.46 | 262.0 | 262.4 | 261.8 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 331.7 | 20.77 | 532.8 | 534.7 | 528.8 |
| _05_ | inv_8 | A rise to Y fall | none | 734.9 | 36.27 | 94.0 | 94.6 | 82.1 |
| _07_ | xnor2_1 | A fall to Y rise | !B | 143.6 | 2.08 | 180.2 | 180.4 | 179.4 |
| _16_ | xnor2_1 | A fall to Y rise | !B | 143.6 | 2.08 | 180.2 | 180.4 | 179.4 |
| _08_ | xnor2_1 | B fall to Y fall | A | 143.6 | 2.08 | 153.6 | 153.7 | 157.5 |
| _09_ | xnor2_1 | B fall to Y fall | A | 143.6 | 2.08 | 153.6 | 153.7 | 157.1 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 143.6 | 2.08 | 163.0 | 163.0 | 166.4 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 143.6 | 2.08 | 163.0 | 163.0 | 166.4 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 143.6 | 2.08 | 163.0 | 163.0 | 166.4 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 143.6 | 2.08 | 163.0 | 163.0 | 166.4 |
| drive0 | einvp_2 | A fall to Z rise | TE | 143.6 | 12.46 | 141.8 | 141.8 | 116.8 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 447.1 | 445.8 | 445.8 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 532.842 ps against 532.842 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _24_/D | fall | 1516.8 | 1424.0 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _23_/D | fall | 1516.8 | 1424.0 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hdll tt_025 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a | y | rise | 1340.9 | 1375.2 | +2.56 % | 1239.0 |
| a | w | rise | 826.7 | 841.4 | +1.78 % | 772.3 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | A fall to Y rise | !B | 350.0 | 20.77 | 568.8 | 568.7 | 588.1 |
| _4_ | inv_8 | A rise to Y fall | none | 742.5 | 9.75 | 39.0 | 39.4 | 22.6 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 102.0 | 20.77 | 493.3 | 493.7 | 541.3 |
| _5_ | inv_8 | A rise to Y fall | none | 742.5 | 4.88 | 24.6 | 24.8 | -5.1 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 90.7 | 5.00 | 215.3 | 215.7 | 228.2 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 102.0 | 5.00 | 219.0 | 219.3 | 230.7 |

SDF read back: the IOPATH of _0_ A to Y rise is 568.756 ps against 568.756 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | a | y | rise | 1085.9 | 1340.9 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | a | w | rise | 571.7 | 826.7 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| min | e | w | fall | 241.4 | 117.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 241.4 | 117.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hdll tt_025 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 332.5 | 303.5 | -8.74 % | 281.2 |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 31.14 | 299.9 | 299.9 | 269.5 |
| _0_ | inv_8 | A rise to Y fall | none | 455.7 | 5.00 | 32.6 | 32.7 | 33.9 |

SDF read back: the IOPATH of u0 A to Z rise is 299.945 ps against 299.945 ps from `report_dcalc`.
No worst arrival moved on reading.

## hdll tt_100 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _26_ | fall | 1516.1 | 1491.3 | -1.64 % | none |
| _27_ | _24_ | fall | 1515.5 | 1488.6 | -1.77 % | none |
| _27_ | _23_ | fall | 1515.5 | 1487.4 | -1.86 % | none |
| _27_ | _25_ | fall | 1516.1 | 1491.3 | -1.64 % | none |
| _27_ | _19_ | rise | 1516.2 | 1490.3 | -1.70 % | none |
| _27_ | _20_ | rise | 1516.2 | 1490.3 | -1.70 % | none |
| _27_ | _21_ | rise | 1516.2 | 1490.3 | -1.70 % | none |
| _27_ | _22_ | rise | 1516.2 | 1490.3 | -1.70 % | none |
| _27_ | _18_ | rise | 1498.4 | 1443.7 | -3.65 % | none |
| _23_ | p[0] | fall | 448.6 | 447.7 | -0.19 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 10.62 | 480.0 | 480.6 | 468.2 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 114.0 | 7.67 | 258.6 | 258.8 | 257.2 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 338.4 | 21.28 | 527.5 | 528.3 | 525.2 |
| _05_ | inv_8 | A rise to Y fall | none | 744.7 | 37.05 | 92.8 | 93.3 | 79.8 |
| _16_ | xnor2_1 | A fall to Y fall | B | 151.2 | 2.11 | 157.3 | 157.4 | 160.9 |
| _08_ | xnor2_1 | B fall to Y fall | A | 151.2 | 2.11 | 156.7 | 156.8 | 157.5 |
| _09_ | xnor2_1 | B fall to Y fall | A | 151.2 | 2.11 | 156.7 | 156.8 | 157.0 |
| _07_ | xnor2_1 | A fall to Y fall | B | 151.2 | 2.11 | 157.3 | 157.4 | 160.9 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 151.2 | 2.11 | 157.3 | 157.2 | 159.1 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 151.2 | 2.11 | 157.3 | 157.2 | 159.1 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 151.2 | 2.11 | 157.3 | 157.2 | 159.1 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 151.2 | 2.11 | 157.3 | 157.2 | 159.1 |
| drive0 | einvp_2 | A fall to Z rise | TE | 151.2 | 13.31 | 139.5 | 139.5 | 111.2 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 448.6 | 447.7 | 447.7 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 527.519 ps against 527.519 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _26_/D | fall | 1516.1 | 1437.1 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | _27_/CLK | _24_/D | fall | 1515.5 | 1426.6 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _23_/D | fall | 1515.5 | 1426.6 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _25_/D | fall | 1516.1 | 1437.1 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |

## hdll tt_100 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a | y | rise | 1297.0 | 1326.5 | +2.28 % | none |
| a | w | rise | 794.2 | 806.4 | +1.54 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | A fall to Y rise | !B | 350.0 | 21.28 | 545.7 | 545.7 | 562.3 |
| _4_ | inv_8 | A rise to Y fall | none | 752.6 | 10.02 | 37.3 | 37.7 | 24.3 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 105.5 | 21.28 | 483.0 | 483.4 | 522.8 |
| _5_ | inv_8 | A rise to Y fall | none | 752.5 | 5.01 | 23.2 | 23.3 | -0.6 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 93.3 | 5.00 | 207.8 | 208.2 | 217.7 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 105.5 | 5.00 | 211.2 | 211.5 | 219.8 |

SDF read back: the IOPATH of _0_ A to Y rise is 545.723 ps against 545.723 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | a | y | rise | 1065.0 | 1297.0 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | a | w | rise | 562.3 | 794.2 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| min | e | w | fall | 233.8 | 119.7 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 233.8 | 119.7 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hdll tt_100 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 324.4 | 294.6 | -9.18 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 32.48 | 293.5 | 293.5 | 262.7 |
| _0_ | inv_8 | A rise to Y fall | none | 465.7 | 5.00 | 30.9 | 31.1 | 31.9 |

SDF read back: the IOPATH of u0 A to Z rise is 293.508 ps against 293.508 ps from `report_dcalc`.
No worst arrival moved on reading.

## hdll tt_125 six

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| _27_ | _24_ | fall | 1512.7 | 1485.0 | -1.83 % | none |
| _27_ | _26_ | fall | 1512.9 | 1487.2 | -1.69 % | none |
| _27_ | _23_ | fall | 1512.7 | 1483.7 | -1.92 % | none |
| _27_ | _25_ | fall | 1512.9 | 1487.2 | -1.69 % | none |
| _27_ | _19_ | rise | 1510.5 | 1484.2 | -1.74 % | none |
| _27_ | _20_ | rise | 1510.5 | 1484.2 | -1.74 % | none |
| _27_ | _21_ | rise | 1510.5 | 1484.2 | -1.74 % | none |
| _27_ | _22_ | rise | 1510.5 | 1484.2 | -1.74 % | none |
| _27_ | _18_ | rise | 1493.5 | 1438.1 | -3.71 % | none |
| _23_ | p[0] | fall | 449.1 | 448.3 | -0.16 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _27_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 10.71 | 481.9 | 482.4 | 469.7 |
| _00_ | xnor2_1 | A fall to Y rise | !B | 118.2 | 7.73 | 256.2 | 256.3 | 254.6 |
| _04_ | a2bb2oi_1 | A1_N rise to Y rise | !A2_N&!B1&B2 | 339.7 | 21.45 | 524.1 | 524.8 | 521.7 |
| _05_ | inv_8 | A rise to Y fall | none | 746.4 | 37.31 | 93.4 | 93.9 | 81.9 |
| _08_ | xnor2_1 | B fall to Y fall | A | 153.2 | 2.12 | 157.2 | 157.4 | 157.1 |
| _16_ | xnor2_1 | A fall to Y fall | B | 153.2 | 2.12 | 157.3 | 157.4 | 160.1 |
| _09_ | xnor2_1 | B fall to Y fall | A | 153.2 | 2.12 | 157.2 | 157.4 | 156.6 |
| _07_ | xnor2_1 | A fall to Y fall | B | 153.2 | 2.12 | 157.3 | 157.4 | 160.1 |
| _14_ | mux2i_1 | A1 fall to Y rise | A0&S | 153.2 | 2.12 | 154.9 | 154.8 | 156.2 |
| _12_ | mux2i_1 | A1 fall to Y rise | A0&S | 153.2 | 2.12 | 154.9 | 154.8 | 156.2 |
| _10_ | mux2i_1 | A1 fall to Y rise | A0&S | 153.2 | 2.12 | 154.9 | 154.8 | 156.2 |
| _17_ | mux2i_1 | A1 fall to Y rise | A0&S | 153.2 | 2.12 | 154.9 | 154.8 | 156.2 |
| drive0 | einvp_2 | A fall to Z rise | TE | 153.2 | 13.48 | 137.9 | 137.9 | 109.1 |
| _23_ | dfrtp_1 | CLK rise to Q fall | !D&RESET_B | 100.0 | 5.00 | 449.1 | 448.3 | 448.3 |

SDF read back: the IOPATH of _04_ A1_N to Y rise is 524.076 ps against 524.076 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | _27_/CLK | _24_/D | fall | 1512.7 | 1425.3 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _26_/D | fall | 1512.9 | 1436.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | _27_/CLK | _23_/D | fall | 1512.7 | 1425.3 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| max | _27_/CLK | _25_/D | fall | 1512.9 | 1436.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |

## hdll tt_125 pair

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a | y | rise | 1281.5 | 1309.1 | +2.15 % | none |
| a | w | rise | 782.5 | 793.8 | +1.43 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| _0_ | xnor2_1 | A fall to Y rise | !B | 350.0 | 21.45 | 536.5 | 536.4 | 550.6 |
| _4_ | inv_8 | A rise to Y fall | none | 754.1 | 10.11 | 38.2 | 38.6 | 27.5 |
| _1_ | xnor2_1 | A fall to Y rise | !B | 106.8 | 21.45 | 478.0 | 478.4 | 513.2 |
| _5_ | inv_8 | A rise to Y fall | none | 754.1 | 5.05 | 24.2 | 24.3 | 4.2 |
| _2_ | xnor2_1 | A fall to Y rise | !B | 94.5 | 5.00 | 204.6 | 205.1 | 213.6 |
| _3_ | xnor2_1 | A fall to Y rise | !B | 106.8 | 5.00 | 207.9 | 208.2 | 215.6 |

SDF read back: the IOPATH of _0_ A to Y rise is 536.479 ps against 536.479 ps from `report_dcalc`.

| kind | startpoint | endpoint | edge | before | after | cause |
|---|---|---|---|---|---|---|
| max | a | y | rise | 1058.2 | 1281.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| max | a | w | rise | 559.3 | 782.5 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 A to Y) |
| min | e | w | fall | 231.1 | 120.3 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |
| min | d | y | fall | 231.1 | 120.3 | split-sense arc, the last IOPATH of the pin pair read back for both senses (xnor2_1 B to Y) |

## hdll tt_125 bus

| startpoint | endpoint | edge | OpenSTA | ngspice | difference | kit's library |
|---|---|---|---|---|---|---|
| a0 | y | fall | 321.4 | 292.0 | -9.16 % | none |

| instance | cell | arc | kept state | slew | load (fF) | report_dcalc | alone | in the path |
|---|---|---|---|---|---|---|---|---|
| u0 | einvp_2 | A fall to Z rise | TE | 100.0 | 32.81 | 290.2 | 290.2 | 259.6 |
| _0_ | inv_8 | A rise to Y fall | none | 467.1 | 5.00 | 31.2 | 31.4 | 32.4 |

SDF read back: the IOPATH of u0 A to Z rise is 290.206 ps against 290.206 ps from `report_dcalc`.
No worst arrival moved on reading.
