# Constraint check

Written by `mostrain constraints` in the build at commit 977ebfa with local changes. The setup and the hold of each flip-flop's data pin are read from every written library. The rising data pin's tables are read at their middle entry, and each is compared with a sweep of the separation from 5 ps below the table value to 5 ps above it, 0.5 ps apart. The falling data pin's tables are read at their middle entry and at the first entry of both axes, and each is compared with a bisection of the separation from 2 arc bounds at the table value below it to as many above, halved until its interval is no wider than the characterisation's last one, 0.244 ps. Every run sets the stored level with edges and makes its events as the setting ends, in a session of its own. A setup moves Q to the level that D takes. It passes where Q crosses its output threshold within 1.1 times the settled delay, that of a run whose data pin leads by 2 ns, and ends within 10 % of the swing from the new rail. A hold is run from both stored levels. From the level that D leaves, a run passes where Q never moves more than 10 % of the swing. From the other level the clock must capture the level that D leaves, and a run passes as a setup's does, against the settled delay of a run whose data pin follows by 2 ns. Q's times run from the clock's crossing of its input threshold.

Between points, every constraint and pulse-width table is read by bilinear interpolation at the geometric middle of its last interval along the related pin's axis with the constrained pin's slew at the start of that interval, along the constrained pin's axis the other way round, and along both. A pulse-width table is read at the middle of its last interval. Each is bisected as a falling item is, and a bracket whose ends both pass or both fail is widened to the characterisation's bracket on that side. A recovery moves Q from the cleared zero to the one that D holds and a removal keeps the zero, both from the clear pin's release against the clock's rising edge. A pulse of the clock takes D's level from either stored level, and is timed from its rising edge. A pulse of the clear pin clears a stored one with the clock low and with it high, and is timed from its first edge. Each of these runs passes as a setup's does, and a removal as a hold from the level that D leaves.

Each row is one stored level of an item. Its answer is its smallest passing separation above its largest failing one, and its difference is the table value less that answer. The item's answer is the largest of its rows', and a stored level whose runs all pass lies below them and adds nothing. A swept table value must lie within 0.744 ps of the item's answer, the sweep's spacing and the bisection's last interval. A bisected one must lie within the arc bound of the item's answer. The verdict is the item's. Every run is in build/constraints/LIB/HOOK.json.

The number of index values of each table that was read between its points, the related pin's by the constrained pin's:

| library | hook | corner | cell | setup_rising D rise | hold_rising D rise | setup_rising D fall | hold_rising D fall | recovery_rising RESET_B rise | removal_rising RESET_B rise | min_pulse_width CLK rise | min_pulse_width CLK fall | min_pulse_width RESET_B fall |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| hd | mulu0 | tt_025 | dfrtp_1 | 13 by 9 | 11 by 11 | 13 by 7 | 12 by 9 | 16 by 8 | 6 by 5 | 8 | 7 | 6 |
| hd | delvto | tt_025 | dfrtp_1 | 13 by 9 | 11 by 11 | 13 by 7 | 12 by 9 | 16 by 8 | 6 by 5 | 8 | 7 | 6 |
| hd | idmult | tt_025 | dfrtp_1 | 13 by 9 | 11 by 11 | 13 by 7 | 12 by 9 | 16 by 8 | 6 by 5 | 8 | 7 | 6 |
| hdll | mulu0 | tt_025 | dfrtp_1 | 11 by 8 | 11 by 10 | 11 by 6 | 11 by 8 | 12 by 8 | 6 by 5 | 8 | 7 | 5 |
| hdll | delvto | tt_025 | dfrtp_1 | 11 by 8 | 11 by 10 | 11 by 6 | 11 by 8 | 12 by 8 | 6 by 5 | 8 | 7 | 5 |
| hdll | idmult | tt_025 | dfrtp_1 | 11 by 8 | 11 by 10 | 11 by 6 | 11 by 8 | 12 by 8 | 6 by 5 | 8 | 7 | 5 |

Each item of every table:

| library | hook | corner | cell | item | slews of the related and the constrained pin | Q stored | table | answer | difference | bound | last failing run | first passing run | settled delay | verdict |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---|---|---:|---|
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 282.3 ps | 0 | 89.63 ps | 89.63 ps | +0.000 ps | 0.744 ps | 89.13 ps, Q at 443.09 ps | 89.63 ps, Q at 441.61 ps | 402.75 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 0 | -62.04 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 1 | -62.04 ps | -61.54 ps | -0.500 ps | 0.744 ps | -62.04 ps, Q at 490.46 ps | -61.54 ps, Q at 484.13 ps | 445.02 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 229.1 ps | 1 | 123.05 ps | 123.05 ps | +0.000 ps | 6.153 ps | 122.86 ps, Q at 520.89 ps | 123.05 ps, Q at 520.20 ps | 473.53 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 1 | -49.80 ps | none | every run passes | 2.498 ps | none | none | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 0 | -49.80 ps | -49.96 ps | +0.156 ps | 2.498 ps | -50.11 ps, Q at 495.09 ps | -49.96 ps, Q at 494.82 ps | 449.88 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.19 ps | 117.19 ps | +0.000 ps | 5.859 ps | 117.00 ps, Q at 396.02 ps | 117.19 ps, Q at 395.53 ps | 359.84 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.32 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.32 ps | -28.45 ps | +0.125 ps | 2.000 ps | -28.57 ps, Q at 339.35 ps | -28.45 ps, Q at 339.17 ps | 308.37 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1387 and 988 ps | 0 | 136.53 ps | 135.89 ps | +0.640 ps | 6.795 ps | 135.68 ps, Q at 576.52 ps | 135.89 ps, Q at 575.86 ps | 523.66 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1283 and 1217 ps | 0 | 144.32 ps | 146.12 ps | -1.804 ps | 7.306 ps | 145.89 ps, Q at 568.78 ps | 146.12 ps, Q at 568.13 ps | 517.03 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1387 and 1217 ps | 0 | 145.35 ps | 146.72 ps | -1.363 ps | 7.336 ps | 146.49 ps, Q at 576.44 ps | 146.72 ps, Q at 575.78 ps | 523.64 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -104.55 ps | -114.18 ps | +9.638 ps | 5.211 ps | -114.35 ps, Q at 901.47 ps | -114.18 ps, Q stays low | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -104.55 ps | -104.22 ps | -0.327 ps | 5.211 ps | -104.38 ps, Q at 619.74 ps | -104.22 ps, Q at 617.39 ps | 561.40 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -106.92 ps | -119.91 ps | +12.990 ps | 5.421 ps | -120.14 ps, Q at 919.00 ps | -119.91 ps, Q stays low | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -106.92 ps | -108.43 ps | +1.504 ps | 5.421 ps | -108.59 ps, Q at 605.65 ps | -108.43 ps, Q at 603.51 ps | 548.65 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -109.06 ps | -120.42 ps | +11.365 ps | 5.478 ps | -120.65 ps, Q at 946.68 ps | -120.42 ps, Q stays low | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -109.06 ps | -109.57 ps | +0.511 ps | 5.478 ps | -109.74 ps, Q at 617.83 ps | -109.57 ps, Q at 615.60 ps | 561.40 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 280.76 ps | 279.66 ps | +1.097 ps | 13.983 ps | 279.45 ps, Q at 624.59 ps | 279.66 ps, Q at 623.76 ps | 567.57 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 377.51 ps | 381.78 ps | -4.276 ps | 19.089 ps | 381.64 ps, Q at 617.84 ps | 381.78 ps, Q at 617.32 ps | 561.40 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 372.90 ps | 377.12 ps | -4.224 ps | 18.856 ps | 376.98 ps, Q at 624.34 ps | 377.12 ps, Q at 623.83 ps | 567.57 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -219.39 ps | -326.34 ps | +106.953 ps | 10.987 ps | -326.56 ps, Q at 962.31 ps | -326.34 ps, Q stays high | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -219.39 ps | -219.73 ps | +0.343 ps | 10.987 ps | -219.90 ps, Q at 576.27 ps | -219.73 ps, Q at 576.05 ps | 523.69 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -281.63 ps | -402.02 ps | +120.390 ps | 14.247 ps | -402.23 ps, Q at 917.44 ps | -402.02 ps, Q stays high | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -281.63 ps | -284.93 ps | +3.300 ps | 14.247 ps | -285.15 ps, Q at 568.90 ps | -284.93 ps, Q at 568.66 ps | 517.09 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -278.16 ps | -397.17 ps | +119.011 ps | 14.039 ps | -397.38 ps, Q at 1281.09 ps | -397.17 ps, Q stays high | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -278.16 ps | -280.77 ps | +2.608 ps | 14.039 ps | -280.99 ps, Q at 576.08 ps | -280.77 ps, Q at 575.84 ps | 523.69 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -179.37 ps | -180.21 ps | +0.841 ps | 9.010 ps | -180.35 ps, Q at 575.24 ps | -180.21 ps, Q at 575.20 ps | 522.94 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -123.82 ps | -124.21 ps | +0.387 ps | 6.210 ps | -124.40 ps, Q at 567.93 ps | -124.21 ps, Q at 567.88 ps | 516.27 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1387 and 1283 ps | 0 | -132.27 ps | -133.30 ps | +1.033 ps | 6.665 ps | -133.51 ps, Q at 575.26 ps | -133.30 ps, Q at 575.21 ps | 522.92 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 588.79 ps | 593.16 ps | -4.370 ps | 29.658 ps | 592.93 ps, Q at 1207.20 ps | 593.16 ps, Q stays low | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 671.22 ps | 682.89 ps | -11.668 ps | 34.144 ps | 682.76 ps, Q at 1359.49 ps | 682.89 ps, Q stays low | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 692.38 ps | 708.20 ps | -15.822 ps | 35.410 ps | 708.07 ps, Q at 1328.64 ps | 708.20 ps, Q stays low | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 0 | 412.05 ps | 414.95 ps | -2.897 ps | 20.748 ps | 414.79 ps, Q at 563.84 ps | 414.95 ps, Q at 563.71 ps | 512.56 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 1 | 412.05 ps | 375.52 ps | +36.538 ps | 20.748 ps | 375.36 ps, Q at 612.97 ps | 375.52 ps, Q at 612.84 ps | 557.14 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 800.82 ps | 785.96 ps | +14.859 ps | 40.432 ps | 785.81 ps, Q at 556.92 ps | 785.96 ps, Q at 531.70 ps | 503.62 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 800.82 ps | 808.64 ps | -7.821 ps | 40.432 ps | 808.49 ps, Q at 631.21 ps | 808.64 ps, Q at 598.77 ps | 548.66 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 941.71 ps | 874.58 ps | +67.134 ps | 47.362 ps | 874.40 ps, Q at 643.84 ps | 874.58 ps, Q at 643.68 ps | 585.28 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 941.71 ps | 947.23 ps | -5.518 ps | 47.362 ps | 947.05 ps, Q at 600.88 ps | 947.23 ps, Q at 600.83 ps | 583.05 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 282.3 ps | 0 | 90.18 ps | 90.18 ps | +0.000 ps | 0.744 ps | 89.68 ps, Q at 442.53 ps | 90.18 ps, Q at 441.01 ps | 402.23 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 0 | -62.55 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 1 | -62.55 ps | -62.05 ps | -0.500 ps | 0.744 ps | -62.55 ps, Q at 488.90 ps | -62.05 ps, Q at 482.62 ps | 444.34 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 229.1 ps | 1 | 122.67 ps | 122.28 ps | +0.383 ps | 6.114 ps | 122.09 ps, Q at 520.71 ps | 122.28 ps, Q at 520.00 ps | 472.84 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 1 | -49.29 ps | none | every run passes | 2.464 ps | none | none | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 0 | -49.29 ps | -49.29 ps | +0.000 ps | 2.464 ps | -49.44 ps, Q at 494.00 ps | -49.29 ps, Q at 493.74 ps | 449.04 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 115.72 ps | 115.54 ps | +0.181 ps | 5.777 ps | 115.36 ps, Q at 395.13 ps | 115.54 ps, Q at 394.64 ps | 359.05 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -26.61 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -26.61 ps | -26.61 ps | +0.000 ps | 2.000 ps | -26.74 ps, Q at 338.80 ps | -26.61 ps, Q at 338.61 ps | 307.88 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1387 and 988 ps | 0 | 140.20 ps | 139.55 ps | +0.657 ps | 6.977 ps | 139.33 ps, Q at 573.78 ps | 139.55 ps, Q at 573.07 ps | 521.16 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1283 and 1217 ps | 0 | 147.27 ps | 149.11 ps | -1.841 ps | 7.455 ps | 148.88 ps, Q at 566.42 ps | 149.11 ps, Q at 565.73 ps | 514.81 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1387 and 1217 ps | 0 | 148.72 ps | 150.12 ps | -1.394 ps | 7.506 ps | 149.88 ps, Q at 573.84 ps | 150.12 ps, Q at 573.13 ps | 521.15 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -107.73 ps | -117.32 ps | +9.595 ps | 5.353 ps | -117.49 ps, Q at 907.55 ps | -117.32 ps, Q stays low | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -107.73 ps | -107.05 ps | -0.673 ps | 5.353 ps | -107.22 ps, Q at 617.16 ps | -107.05 ps, Q at 614.73 ps | 559.74 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -109.10 ps | -122.30 ps | +13.205 ps | 5.514 ps | -122.53 ps, Q at 866.20 ps | -122.30 ps, Q stays low | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -109.10 ps | -110.29 ps | +1.193 ps | 5.514 ps | -110.46 ps, Q at 602.66 ps | -110.29 ps, Q at 600.51 ps | 547.33 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -111.97 ps | -123.40 ps | +11.426 ps | 5.616 ps | -123.63 ps, Q at 927.61 ps | -123.40 ps, Q stays low | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -111.97 ps | -112.32 ps | +0.350 ps | 5.616 ps | -112.49 ps, Q at 617.21 ps | -112.32 ps, Q at 614.82 ps | 559.74 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 285.34 ps | 284.67 ps | +0.669 ps | 14.234 ps | 284.45 ps, Q at 622.54 ps | 284.67 ps, Q at 621.69 ps | 565.70 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 385.39 ps | 389.45 ps | -4.065 ps | 19.473 ps | 389.30 ps, Q at 616.20 ps | 389.45 ps, Q at 615.67 ps | 559.74 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 380.73 ps | 385.04 ps | -4.313 ps | 19.252 ps | 384.89 ps, Q at 622.30 ps | 385.04 ps, Q at 621.78 ps | 565.70 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -225.30 ps | -333.17 ps | +107.871 ps | 11.274 ps | -333.39 ps, Q at 926.76 ps | -333.17 ps, Q stays high | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -225.30 ps | -225.48 ps | +0.176 ps | 11.274 ps | -225.66 ps, Q at 573.34 ps | -225.48 ps, Q at 573.12 ps | 521.19 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -289.19 ps | -410.70 ps | +121.513 ps | 14.640 ps | -410.91 ps, Q at 1117.75 ps | -410.70 ps, Q stays high | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -289.19 ps | -292.80 ps | +3.615 ps | 14.640 ps | -293.03 ps, Q at 566.50 ps | -292.80 ps, Q at 566.25 ps | 514.86 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -286.13 ps | -406.29 ps | +120.158 ps | 14.441 ps | -406.50 ps, Q at 1007.27 ps | -406.29 ps, Q stays high | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -286.13 ps | -288.81 ps | +2.682 ps | 14.441 ps | -289.04 ps, Q at 573.38 ps | -288.81 ps, Q at 573.14 ps | 521.19 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -172.79 ps | -173.73 ps | +0.945 ps | 8.687 ps | -173.87 ps, Q at 572.48 ps | -173.73 ps, Q at 572.44 ps | 520.42 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -117.05 ps | -117.42 ps | +0.366 ps | 5.871 ps | -117.60 ps, Q at 565.46 ps | -117.42 ps, Q at 565.41 ps | 514.03 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1387 and 1283 ps | 0 | -125.15 ps | -126.12 ps | +0.978 ps | 6.306 ps | -126.32 ps, Q at 572.48 ps | -126.12 ps, Q at 572.43 ps | 520.40 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 589.49 ps | 592.26 ps | -2.763 ps | 29.613 ps | 592.03 ps, Q at 1285.57 ps | 592.26 ps, Q stays low | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 676.14 ps | 685.65 ps | -9.508 ps | 34.283 ps | 685.52 ps, Q at 1337.31 ps | 685.65 ps, Q stays low | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 695.66 ps | 710.33 ps | -14.674 ps | 35.517 ps | 710.20 ps, Q at 1375.26 ps | 710.33 ps, Q stays low | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 0 | 406.90 ps | 410.24 ps | -3.338 ps | 20.512 ps | 410.08 ps, Q at 561.58 ps | 410.24 ps, Q at 561.46 ps | 510.50 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 1 | 406.90 ps | 374.00 ps | +32.902 ps | 20.512 ps | 373.84 ps, Q at 611.19 ps | 374.00 ps, Q at 611.06 ps | 555.61 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 827.18 ps | 815.06 ps | +12.117 ps | 41.738 ps | 814.90 ps, Q at 558.87 ps | 815.06 ps, Q at 531.15 ps | 501.87 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 827.18 ps | 834.77 ps | -7.593 ps | 41.738 ps | 834.61 ps, Q at 634.35 ps | 834.77 ps, Q at 598.19 ps | 547.33 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 961.00 ps | 875.60 ps | +85.402 ps | 48.313 ps | 875.41 ps, Q at 645.00 ps | 875.60 ps, Q at 644.84 ps | 586.24 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 961.00 ps | 966.26 ps | -5.255 ps | 48.313 ps | 966.07 ps, Q at 597.61 ps | 966.26 ps, Q at 597.56 ps | 584.20 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 282.3 ps | 0 | 89.14 ps | 89.14 ps | +0.000 ps | 0.744 ps | 88.64 ps, Q at 442.23 ps | 89.14 ps, Q at 440.72 ps | 401.70 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 0 | -61.53 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 1 | -61.53 ps | -61.53 ps | +0.000 ps | 0.744 ps | -62.03 ps, Q at 491.79 ps | -61.53 ps, Q at 485.11 ps | 444.27 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 229.1 ps | 1 | 122.80 ps | 122.60 ps | +0.192 ps | 6.130 ps | 122.41 ps, Q at 520.30 ps | 122.60 ps, Q at 519.61 ps | 472.72 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 1 | -49.75 ps | none | every run passes | 2.487 ps | none | none | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 0 | -49.75 ps | -49.75 ps | +0.000 ps | 2.487 ps | -49.90 ps, Q at 493.82 ps | -49.75 ps, Q at 493.55 ps | 448.86 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.19 ps | 117.19 ps | +0.000 ps | 5.859 ps | 117.00 ps, Q at 395.24 ps | 117.19 ps, Q at 394.75 ps | 359.18 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.81 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.81 ps | -28.81 ps | +0.000 ps | 2.000 ps | -28.93 ps, Q at 338.21 ps | -28.81 ps, Q at 338.03 ps | 307.34 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1387 and 988 ps | 0 | 135.53 ps | 135.11 ps | +0.424 ps | 6.756 ps | 134.90 ps, Q at 575.19 ps | 135.11 ps, Q at 574.54 ps | 522.85 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1283 and 1217 ps | 0 | 143.42 ps | 145.22 ps | -1.793 ps | 7.261 ps | 144.99 ps, Q at 567.90 ps | 145.22 ps, Q at 567.25 ps | 516.19 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1387 and 1217 ps | 0 | 144.40 ps | 145.75 ps | -1.354 ps | 7.287 ps | 145.52 ps, Q at 575.62 ps | 145.75 ps, Q at 574.96 ps | 522.83 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -104.08 ps | -113.51 ps | +9.432 ps | 5.179 ps | -113.67 ps, Q at 897.96 ps | -113.51 ps, Q stays low | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -104.08 ps | -103.59 ps | -0.488 ps | 5.179 ps | -103.75 ps, Q at 617.62 ps | -103.59 ps, Q at 615.34 ps | 560.50 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -106.53 ps | -119.25 ps | +12.722 ps | 5.393 ps | -119.48 ps, Q at 1007.60 ps | -119.25 ps, Q stays low | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -106.53 ps | -107.86 ps | +1.332 ps | 5.393 ps | -108.03 ps, Q at 603.40 ps | -107.86 ps, Q at 601.32 ps | 547.76 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -108.61 ps | -119.70 ps | +11.090 ps | 5.456 ps | -119.93 ps, Q at 1022.59 ps | -119.70 ps, Q stays low | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -108.61 ps | -109.12 ps | +0.509 ps | 5.456 ps | -109.29 ps, Q at 618.13 ps | -109.12 ps, Q at 615.85 ps | 560.50 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 278.86 ps | 277.77 ps | +1.089 ps | 13.888 ps | 277.55 ps, Q at 624.05 ps | 277.77 ps, Q at 623.22 ps | 566.68 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 375.00 ps | 379.25 ps | -4.248 ps | 18.963 ps | 379.11 ps, Q at 616.92 ps | 379.25 ps, Q at 616.41 ps | 560.51 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 370.36 ps | 374.56 ps | -4.196 ps | 18.728 ps | 374.41 ps, Q at 623.53 ps | 374.56 ps, Q at 623.01 ps | 566.68 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -217.92 ps | -324.16 ps | +106.239 ps | 10.904 ps | -324.37 ps, Q at 949.56 ps | -324.16 ps, Q stays high | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -217.92 ps | -218.09 ps | +0.170 ps | 10.904 ps | -218.26 ps, Q at 575.23 ps | -218.09 ps, Q at 575.01 ps | 522.88 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -279.76 ps | -399.25 ps | +119.489 ps | 14.152 ps | -399.45 ps, Q at 926.77 ps | -399.25 ps, Q stays high | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -279.76 ps | -283.04 ps | +3.278 ps | 14.152 ps | -283.26 ps, Q at 568.06 ps | -283.04 ps, Q at 567.81 ps | 516.24 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -276.27 ps | -394.58 ps | +118.312 ps | 13.943 ps | -394.79 ps, Q at 934.89 ps | -394.58 ps, Q stays high | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -276.27 ps | -278.86 ps | +2.590 ps | 13.943 ps | -279.08 ps, Q at 575.26 ps | -278.86 ps, Q at 575.01 ps | 522.88 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -179.75 ps | -180.45 ps | +0.702 ps | 9.023 ps | -180.59 ps, Q at 574.38 ps | -180.45 ps, Q at 574.33 ps | 522.15 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -124.24 ps | -124.43 ps | +0.194 ps | 6.222 ps | -124.63 ps, Q at 567.01 ps | -124.43 ps, Q at 566.96 ps | 515.45 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1387 and 1283 ps | 0 | -132.77 ps | -133.60 ps | +0.830 ps | 6.680 ps | -133.81 ps, Q at 574.39 ps | -133.60 ps, Q at 574.33 ps | 522.14 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 589.94 ps | 592.48 ps | -2.535 ps | 29.624 ps | 592.25 ps, Q at 1319.09 ps | 592.48 ps, Q stays low | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 671.86 ps | 681.31 ps | -9.448 ps | 34.066 ps | 681.18 ps, Q at 1350.60 ps | 681.31 ps, Q stays low | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 692.15 ps | 706.75 ps | -14.600 ps | 35.338 ps | 706.62 ps, Q at 1353.76 ps | 706.75 ps, Q stays low | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 0 | 411.41 ps | 415.43 ps | -4.018 ps | 20.771 ps | 415.27 ps, Q at 562.87 ps | 415.43 ps, Q at 562.74 ps | 511.69 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 1 | 411.41 ps | 374.77 ps | +36.641 ps | 20.771 ps | 374.61 ps, Q at 611.96 ps | 374.77 ps, Q at 611.83 ps | 556.25 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 793.55 ps | 778.21 ps | +15.344 ps | 40.073 ps | 778.05 ps, Q at 560.38 ps | 778.21 ps, Q at 533.12 ps | 502.72 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 793.55 ps | 801.46 ps | -7.905 ps | 40.073 ps | 801.30 ps, Q at 604.99 ps | 801.46 ps, Q at 581.65 ps | 547.77 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 936.85 ps | 873.35 ps | +63.493 ps | 47.117 ps | 873.17 ps, Q at 642.89 ps | 873.35 ps, Q at 642.73 ps | 584.44 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 936.85 ps | 942.34 ps | -5.489 ps | 47.117 ps | 942.15 ps, Q at 601.05 ps | 942.34 ps, Q at 601.00 ps | 582.21 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 428.6 ps | 0 | 114.52 ps | 114.52 ps | +0.000 ps | 0.744 ps | 114.02 ps, Q at 456.39 ps | 114.52 ps, Q at 455.36 ps | 414.11 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 0 | -79.71 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 1 | -79.71 ps | -79.71 ps | +0.000 ps | 0.744 ps | -80.21 ps, Q at 524.66 ps | -79.71 ps, Q at 516.79 ps | 470.78 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | 193.60 ps | 193.45 ps | +0.151 ps | 9.673 ps | 193.30 ps, Q at 547.73 ps | 193.45 ps, Q at 547.14 ps | 497.50 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | -93.51 ps | none | every run passes | 4.675 ps | none | none | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 0 | -93.51 ps | -93.51 ps | +0.000 ps | 4.675 ps | -93.65 ps, Q at 478.71 ps | -93.51 ps, Q at 478.48 ps | 435.01 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.56 ps | 122.56 ps | +0.000 ps | 6.128 ps | 122.37 ps, Q at 442.24 ps | 122.56 ps, Q at 441.64 ps | 401.74 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -29.05 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -29.05 ps | -29.18 ps | +0.125 ps | 2.000 ps | -29.30 ps, Q at 370.94 ps | -29.18 ps, Q at 370.75 ps | 337.09 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 132.21 ps | 131.18 ps | +1.033 ps | 6.559 ps | 130.97 ps, Q at 575.90 ps | 131.18 ps, Q at 575.22 ps | 523.48 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 144.30 ps | 145.66 ps | -1.353 ps | 7.283 ps | 145.43 ps, Q at 560.93 ps | 145.66 ps, Q at 560.24 ps | 509.86 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 143.43 ps | 144.11 ps | -0.672 ps | 7.205 ps | 143.88 ps, Q at 576.02 ps | 144.11 ps, Q at 575.32 ps | 523.46 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -99.96 ps | -110.65 ps | +10.688 ps | 4.975 ps | -110.88 ps, Q at 940.61 ps | -110.65 ps, Q stays low | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -99.96 ps | -99.49 ps | -0.469 ps | 4.975 ps | -99.65 ps, Q at 644.68 ps | -99.49 ps, Q at 642.22 ps | 584.00 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -106.28 ps | -119.90 ps | +13.617 ps | 5.372 ps | -120.13 ps, Q at 1273.47 ps | -119.90 ps, Q stays low | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -106.28 ps | -107.44 ps | +1.162 ps | 5.372 ps | -107.61 ps, Q at 628.25 ps | -107.44 ps, Q at 625.96 ps | 570.73 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -106.52 ps | -118.78 ps | +12.261 ps | 5.343 ps | -119.01 ps, Q at 1046.71 ps | -118.78 ps, Q stays low | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -106.52 ps | -106.85 ps | +0.333 ps | 5.343 ps | -107.02 ps, Q at 643.45 ps | -106.85 ps, Q at 641.01 ps | 584.00 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 244.55 ps | 243.78 ps | +0.764 ps | 12.189 ps | 243.59 ps, Q at 649.79 ps | 243.78 ps, Q at 648.98 ps | 590.58 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 332.72 ps | 336.49 ps | -3.769 ps | 16.824 ps | 336.36 ps, Q at 642.47 ps | 336.49 ps, Q at 641.95 ps | 584.00 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 327.65 ps | 331.24 ps | -3.584 ps | 16.562 ps | 331.11 ps, Q at 649.95 ps | 331.24 ps, Q at 649.43 ps | 590.58 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -179.68 ps | -284.56 ps | +104.874 ps | 9.012 ps | -284.78 ps, Q at 1009.02 ps | -284.56 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -179.68 ps | -180.24 ps | +0.562 ps | 9.012 ps | -180.38 ps, Q at 583.41 ps | -180.24 ps, Q at 583.22 ps | 530.31 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -237.82 ps | -353.49 ps | +115.667 ps | 12.021 ps | -353.70 ps, Q at 1032.75 ps | -353.49 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -237.82 ps | -240.42 ps | +2.601 ps | 12.021 ps | -240.61 ps, Q at 576.10 ps | -240.42 ps, Q at 575.88 ps | 523.56 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -233.46 ps | -348.30 ps | +114.847 ps | 11.782 ps | -348.52 ps, Q at 1098.04 ps | -348.30 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -233.46 ps | -235.65 ps | +2.189 ps | 11.782 ps | -235.83 ps, Q at 583.43 ps | -235.65 ps, Q at 583.20 ps | 530.31 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -229.36 ps | -231.51 ps | +2.150 ps | 11.576 ps | -231.69 ps, Q at 574.51 ps | -231.51 ps, Q at 574.44 ps | 522.22 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -176.72 ps | -177.69 ps | +0.966 ps | 8.884 ps | -177.82 ps, Q at 559.40 ps | -177.69 ps, Q at 559.36 ps | 508.53 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1283 and 1283 ps | 0 | -192.84 ps | -194.95 ps | +2.109 ps | 9.747 ps | -195.10 ps, Q at 574.43 ps | -194.95 ps, Q at 574.38 ps | 522.20 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 559.98 ps | 563.26 ps | -3.281 ps | 28.163 ps | 563.04 ps, Q at 1206.98 ps | 563.26 ps, Q stays low | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 629.12 ps | 634.28 ps | -5.161 ps | 31.714 ps | 634.15 ps, Q at 1405.51 ps | 634.28 ps, Q stays low | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 650.44 ps | 659.84 ps | -9.401 ps | 32.992 ps | 659.71 ps, Q at 1471.24 ps | 659.84 ps, Q stays low | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 0 | 390.76 ps | 392.59 ps | -1.832 ps | 19.630 ps | 392.44 ps, Q at 576.07 ps | 392.59 ps, Q at 575.90 ps | 523.56 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 1 | 390.76 ps | 368.32 ps | +22.438 ps | 19.630 ps | 368.17 ps, Q at 642.53 ps | 368.32 ps, Q at 642.35 ps | 584.00 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 789.41 ps | 781.08 ps | +8.326 ps | 39.841 ps | 780.93 ps, Q at 562.24 ps | 781.08 ps, Q at 553.23 ps | 510.02 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 789.41 ps | 796.81 ps | -7.401 ps | 39.841 ps | 796.66 ps, Q at 633.31 ps | 796.81 ps, Q at 613.46 ps | 570.73 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 0 | 718.48 ps | 677.64 ps | +40.835 ps | 36.801 ps | 677.50 ps, Q at 500.23 ps | 677.64 ps, Q at 500.11 ps | 454.75 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 1 | 718.48 ps | 736.02 ps | -17.541 ps | 36.801 ps | 735.88 ps, Q at 467.16 ps | 736.02 ps, Q at 467.11 ps | 453.74 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 428.6 ps | 0 | 114.89 ps | 114.89 ps | +0.000 ps | 0.744 ps | 114.39 ps, Q at 456.34 ps | 114.89 ps, Q at 455.29 ps | 414.03 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 0 | -79.95 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 1 | -79.95 ps | -79.95 ps | +0.000 ps | 0.744 ps | -80.45 ps, Q at 522.25 ps | -79.95 ps, Q at 514.57 ps | 470.17 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | 193.60 ps | 193.45 ps | +0.151 ps | 9.673 ps | 193.30 ps, Q at 547.02 ps | 193.45 ps, Q at 546.42 ps | 496.94 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | -93.02 ps | none | every run passes | 4.651 ps | none | none | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 0 | -93.02 ps | -93.02 ps | +0.000 ps | 4.651 ps | -93.16 ps, Q at 478.44 ps | -93.02 ps, Q at 478.21 ps | 434.88 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 121.34 ps | 121.15 ps | +0.190 ps | 6.057 ps | 120.96 ps, Q at 441.65 ps | 121.15 ps, Q at 441.03 ps | 401.04 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.59 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.59 ps | -27.59 ps | +0.000 ps | 2.000 ps | -27.71 ps, Q at 370.74 ps | -27.59 ps, Q at 370.55 ps | 336.96 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 133.59 ps | 132.34 ps | +1.252 ps | 6.617 ps | 132.13 ps, Q at 575.83 ps | 132.34 ps, Q at 575.11 ps | 522.88 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 145.29 ps | 146.66 ps | -1.362 ps | 7.333 ps | 146.43 ps, Q at 560.42 ps | 146.66 ps, Q at 559.71 ps | 509.41 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 144.71 ps | 145.39 ps | -0.678 ps | 7.269 ps | 145.16 ps, Q at 575.36 ps | 145.39 ps, Q at 574.63 ps | 522.86 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -101.30 ps | -112.13 ps | +10.822 ps | 5.034 ps | -112.36 ps, Q at 960.85 ps | -112.13 ps, Q stays low | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -101.30 ps | -100.67 ps | -0.633 ps | 5.034 ps | -100.83 ps, Q at 642.38 ps | -100.67 ps, Q at 639.92 ps | 583.38 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -107.23 ps | -121.17 ps | +13.939 ps | 5.420 ps | -121.40 ps, Q at 1050.31 ps | -121.17 ps, Q stays low | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -107.23 ps | -108.40 ps | +1.173 ps | 5.420 ps | -108.57 ps, Q at 627.60 ps | -108.40 ps, Q at 625.26 ps | 570.17 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -107.77 ps | -120.15 ps | +12.384 ps | 5.405 ps | -120.38 ps, Q at 1344.36 ps | -120.15 ps, Q stays low | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -107.77 ps | -108.10 ps | +0.337 ps | 5.405 ps | -108.27 ps, Q at 643.32 ps | -108.10 ps, Q at 640.79 ps | 583.38 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 246.75 ps | 245.59 ps | +1.157 ps | 12.279 ps | 245.40 ps, Q at 648.98 ps | 245.59 ps, Q at 648.15 ps | 589.91 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 336.52 ps | 339.81 ps | -3.286 ps | 16.990 ps | 339.68 ps, Q at 642.24 ps | 339.81 ps, Q at 641.72 ps | 583.38 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 331.49 ps | 334.73 ps | -3.237 ps | 16.736 ps | 334.60 ps, Q at 649.15 ps | 334.73 ps, Q at 648.62 ps | 589.92 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -182.30 ps | -287.30 ps | +104.996 ps | 9.129 ps | -287.52 ps, Q at 1231.43 ps | -287.30 ps, Q stays high | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -182.30 ps | -182.58 ps | +0.285 ps | 9.129 ps | -182.73 ps, Q at 582.63 ps | -182.58 ps, Q at 582.44 ps | 529.60 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -241.64 ps | -357.68 ps | +116.039 ps | 12.205 ps | -357.89 ps, Q at 1103.48 ps | -357.68 ps, Q stays high | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -241.64 ps | -244.09 ps | +2.454 ps | 12.205 ps | -244.28 ps, Q at 575.42 ps | -244.09 ps, Q at 575.19 ps | 522.94 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -237.30 ps | -352.52 ps | +115.221 ps | 11.967 ps | -352.73 ps, Q at 1348.81 ps | -352.52 ps, Q stays high | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -237.30 ps | -239.34 ps | +2.039 ps | 11.967 ps | -239.52 ps, Q at 582.64 ps | -239.34 ps, Q at 582.42 ps | 529.60 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -226.73 ps | -228.32 ps | +1.594 ps | 11.416 ps | -228.50 ps, Q at 573.78 ps | -228.32 ps, Q at 573.71 ps | 521.59 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -173.99 ps | -174.40 ps | +0.408 ps | 8.720 ps | -174.53 ps, Q at 558.87 ps | -174.40 ps, Q at 558.82 ps | 508.04 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1283 and 1283 ps | 0 | -189.65 ps | -191.58 ps | +1.926 ps | 9.579 ps | -191.73 ps, Q at 573.77 ps | -191.58 ps, Q at 573.72 ps | 521.56 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 559.36 ps | 562.86 ps | -3.496 ps | 28.143 ps | 562.64 ps, Q at 1355.24 ps | 562.86 ps, Q stays low | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 630.88 ps | 635.93 ps | -5.052 ps | 31.796 ps | 635.81 ps, Q at 1531.92 ps | 635.93 ps, Q stays low | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 651.94 ps | 661.23 ps | -9.295 ps | 33.062 ps | 661.11 ps, Q at 1517.12 ps | 661.23 ps, Q stays low | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 0 | 388.82 ps | 390.79 ps | -1.974 ps | 19.540 ps | 390.64 ps, Q at 575.40 ps | 390.79 ps, Q at 575.24 ps | 522.94 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 1 | 388.82 ps | 368.46 ps | +20.352 ps | 19.540 ps | 368.31 ps, Q at 641.87 ps | 368.46 ps, Q at 641.70 ps | 583.38 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 805.83 ps | 798.75 ps | +7.082 ps | 40.630 ps | 798.59 ps, Q at 566.82 ps | 798.75 ps, Q at 557.02 ps | 509.57 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 805.83 ps | 812.60 ps | -6.768 ps | 40.630 ps | 812.44 ps, Q at 646.60 ps | 812.60 ps, Q at 622.13 ps | 570.17 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 0 | 725.70 ps | 677.94 ps | +47.766 ps | 37.143 ps | 677.79 ps, Q at 500.31 ps | 677.94 ps, Q at 500.19 ps | 454.72 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 1 | 725.70 ps | 742.85 ps | -17.150 ps | 37.143 ps | 742.71 ps, Q at 465.46 ps | 742.85 ps, Q at 465.42 ps | 453.77 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 428.6 ps | 0 | 114.43 ps | 114.43 ps | +0.000 ps | 0.744 ps | 113.93 ps, Q at 455.93 ps | 114.43 ps, Q at 454.91 ps | 413.83 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 0 | -79.59 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 1 | -79.59 ps | -79.59 ps | +0.000 ps | 0.744 ps | -80.09 ps, Q at 523.28 ps | -79.59 ps, Q at 515.58 ps | 470.47 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | 193.60 ps | 193.45 ps | +0.151 ps | 9.673 ps | 193.30 ps, Q at 547.03 ps | 193.45 ps, Q at 546.45 ps | 497.16 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | -93.51 ps | none | every run passes | 4.675 ps | none | none | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 0 | -93.51 ps | -93.51 ps | +0.000 ps | 4.675 ps | -93.65 ps, Q at 478.43 ps | -93.51 ps, Q at 478.20 ps | 434.73 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.80 ps | 122.80 ps | +0.000 ps | 6.140 ps | 122.61 ps, Q at 441.85 ps | 122.80 ps, Q at 441.25 ps | 401.46 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -29.30 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -29.30 ps | -29.42 ps | +0.125 ps | 2.000 ps | -29.55 ps, Q at 370.61 ps | -29.42 ps, Q at 370.42 ps | 336.83 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 131.98 ps | 130.95 ps | +1.031 ps | 6.547 ps | 130.74 ps, Q at 575.57 ps | 130.95 ps, Q at 574.89 ps | 523.22 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 144.09 ps | 145.44 ps | -1.351 ps | 7.272 ps | 145.21 ps, Q at 560.59 ps | 145.44 ps, Q at 559.91 ps | 509.59 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 143.20 ps | 143.87 ps | -0.671 ps | 7.194 ps | 143.65 ps, Q at 575.68 ps | 143.87 ps, Q at 574.98 ps | 523.19 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -99.78 ps | -110.22 ps | +10.440 ps | 4.966 ps | -110.45 ps, Q at 1294.21 ps | -110.22 ps, Q stays low | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -99.78 ps | -99.31 ps | -0.468 ps | 4.966 ps | -99.47 ps, Q at 643.82 ps | -99.31 ps, Q at 641.38 ps | 583.56 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -106.07 ps | -119.90 ps | +13.826 ps | 5.370 ps | -120.13 ps, Q at 940.15 ps | -119.90 ps, Q stays low | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -106.07 ps | -107.40 ps | +1.326 ps | 5.370 ps | -107.57 ps, Q at 629.13 ps | -107.40 ps, Q at 626.79 ps | 570.30 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -106.31 ps | -118.55 ps | +12.240 ps | 5.332 ps | -118.78 ps, Q at 1061.04 ps | -118.55 ps, Q stays low | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -106.31 ps | -106.65 ps | +0.332 ps | 5.332 ps | -106.81 ps, Q at 642.25 ps | -106.65 ps, Q at 639.85 ps | 583.56 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 244.18 ps | 243.41 ps | +0.763 ps | 12.171 ps | 243.22 ps, Q at 649.25 ps | 243.41 ps, Q at 648.44 ps | 590.13 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 332.05 ps | 335.68 ps | -3.632 ps | 16.784 ps | 335.55 ps, Q at 642.29 ps | 335.68 ps, Q at 641.78 ps | 583.56 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 327.01 ps | 330.58 ps | -3.577 ps | 16.529 ps | 330.45 ps, Q at 649.18 ps | 330.58 ps, Q at 648.67 ps | 590.13 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -179.25 ps | -283.89 ps | +104.633 ps | 8.991 ps | -284.11 ps, Q at 1051.30 ps | -283.89 ps, Q stays high | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -179.25 ps | -179.81 ps | +0.560 ps | 8.991 ps | -179.95 ps, Q at 583.18 ps | -179.81 ps, Q at 582.99 ps | 530.05 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -237.15 ps | -352.58 ps | +115.427 ps | 11.987 ps | -352.79 ps, Q at 1061.01 ps | -352.58 ps, Q stays high | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -237.15 ps | -239.74 ps | +2.594 ps | 11.987 ps | -239.93 ps, Q at 575.84 ps | -239.74 ps, Q at 575.61 ps | 523.30 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -232.79 ps | -347.39 ps | +114.605 ps | 11.749 ps | -347.61 ps, Q at 1200.96 ps | -347.39 ps, Q stays high | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -232.79 ps | -234.97 ps | +2.182 ps | 11.749 ps | -235.15 ps, Q at 583.16 ps | -234.97 ps, Q at 582.93 ps | 530.05 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -229.63 ps | -231.60 ps | +1.973 ps | 11.580 ps | -231.78 ps, Q at 574.19 ps | -231.60 ps, Q at 574.12 ps | 521.97 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -177.05 ps | -177.88 ps | +0.830 ps | 8.894 ps | -178.02 ps, Q at 559.10 ps | -177.88 ps, Q at 559.05 ps | 508.27 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1283 and 1283 ps | 0 | -193.13 ps | -195.24 ps | +2.112 ps | 9.762 ps | -195.39 ps, Q at 574.16 ps | -195.24 ps, Q at 574.11 ps | 521.95 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 559.82 ps | 563.10 ps | -3.280 ps | 28.155 ps | 562.88 ps, Q at 1200.45 ps | 563.10 ps, Q stays low | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 628.71 ps | 633.75 ps | -5.035 ps | 31.687 ps | 633.62 ps, Q at 1357.63 ps | 633.75 ps, Q stays low | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 649.99 ps | 659.39 ps | -9.394 ps | 32.969 ps | 659.26 ps, Q at 1538.79 ps | 659.39 ps, Q stays low | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 0 | 391.01 ps | 392.85 ps | -1.833 ps | 19.642 ps | 392.69 ps, Q at 575.64 ps | 392.85 ps, Q at 575.47 ps | 523.30 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 1 | 391.01 ps | 367.95 ps | +23.064 ps | 19.642 ps | 367.80 ps, Q at 641.95 ps | 367.95 ps, Q at 641.78 ps | 583.56 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 786.15 ps | 777.55 ps | +8.599 ps | 39.676 ps | 777.40 ps, Q at 561.88 ps | 777.55 ps, Q at 552.81 ps | 509.74 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 786.15 ps | 793.52 ps | -7.370 ps | 39.676 ps | 793.37 ps, Q at 631.79 ps | 793.52 ps, Q at 612.42 ps | 570.31 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 0 | 717.31 ps | 677.10 ps | +40.209 ps | 36.741 ps | 676.96 ps, Q at 499.99 ps | 677.10 ps, Q at 499.87 ps | 454.51 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 1 | 717.31 ps | 734.82 ps | -17.512 ps | 36.741 ps | 734.68 ps, Q at 467.10 ps | 734.82 ps, Q at 467.05 ps | 453.50 ps | pass |
