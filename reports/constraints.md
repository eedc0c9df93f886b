# Constraint check

Written by `mostrain constraints` in the build at commit 977ebfa with local changes. The setup and the hold of each flip-flop's data pin are read from every written library. The rising data pin's tables are read at their middle entry, and each is compared with a sweep of the separation from 5 ps below the table value to 5 ps above it, 0.5 ps apart. The falling data pin's tables are read at their middle entry and at the first entry of both axes, and each is compared with a bisection of the separation from 2 arc bounds at the table value below it to as many above, halved until its interval is no wider than the characterisation's last one, 0.244 ps. Every run sets the stored level with edges and makes its events as the setting ends, in a session of its own. A setup moves Q to the level that D takes. It passes where Q crosses its output threshold within 1.1 times the settled delay, that of a run whose data pin leads by 2 ns, and ends within 10 % of the swing from the new rail. A hold is run from both stored levels. From the level that D leaves, a run passes where Q never moves more than 10 % of the swing. From the other level the clock must capture the level that D leaves, and a run passes as a setup's does, against the settled delay of a run whose data pin follows by 2 ns. Q's times run from the clock's crossing of its input threshold.

Between points, every constraint and pulse-width table is read by bilinear interpolation at the geometric middle of its last interval along the related pin's axis with the constrained pin's slew at the start of that interval, along the constrained pin's axis the other way round, and along both. A pulse-width table is read at the middle of its last interval. Each is bisected as a falling item is, and a bracket whose ends both pass or both fail is widened to the characterisation's bracket on that side. A recovery moves Q from the cleared zero to the one that D holds and a removal keeps the zero, both from the clear pin's release against the clock's rising edge. A pulse of the clock takes D's level from either stored level, and is timed from its rising edge. A pulse of the clear pin clears a stored one with the clock low and with it high, and is timed from its first edge. Each of these runs passes as a setup's does, and a removal as a hold from the level that D leaves.

Each row is one stored level of an item. Its answer is its smallest passing separation above its largest failing one, and its difference is the table value less that answer. The item's answer is the largest of its rows', and a stored level whose runs all pass lies below them and adds nothing. A swept table value must lie within 0.744 ps of the item's answer, the sweep's spacing and the bisection's last interval. A bisected one must lie within the arc bound of the item's answer. The verdict is the item's. Every run is in build/constraints/LIB/HOOK.json.

The number of index values of each table that was read between its points, the related pin's by the constrained pin's:

| library | hook | corner | cell | setup_rising D rise | hold_rising D rise | setup_rising D fall | hold_rising D fall | recovery_rising RESET_B rise | removal_rising RESET_B rise | min_pulse_width CLK rise | min_pulse_width CLK fall | min_pulse_width RESET_B fall |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| hd | nominal | tt_m40 | dfrtp_1 | 13 by 9 | 12 by 12 | 12 by 7 | 12 by 10 | 16 by 8 | 6 by 5 | 8 | 7 | 6 |
| hd | nominal | tt_025 | dfrtp_1 | 13 by 9 | 11 by 11 | 13 by 7 | 12 by 9 | 16 by 8 | 6 by 5 | 8 | 7 | 6 |
| hd | nominal | tt_100 | dfrtp_1 | 12 by 9 | 11 by 10 | 13 by 7 | 13 by 11 | 16 by 8 | 6 by 5 | 7 | 7 | 6 |
| hd | nominal | tt_125 | dfrtp_1 | 12 by 10 | 11 by 11 | 13 by 8 | 12 by 10 | 16 by 8 | 6 by 5 | 7 | 7 | 6 |
| hdll | nominal | tt_m40 | dfrtp_1 | 11 by 9 | 11 by 10 | 11 by 7 | 11 by 8 | 12 by 8 | 6 by 5 | 7 | 7 | 5 |
| hdll | nominal | tt_025 | dfrtp_1 | 11 by 8 | 11 by 10 | 11 by 6 | 11 by 8 | 12 by 8 | 6 by 5 | 8 | 7 | 5 |
| hdll | nominal | tt_100 | dfrtp_1 | 11 by 8 | 11 by 10 | 10 by 6 | 11 by 8 | 11 by 8 | 6 by 5 | 8 | 7 | 6 |
| hdll | nominal | tt_125 | dfrtp_1 | 11 by 8 | 10 by 10 | 10 by 6 | 11 by 8 | 11 by 8 | 6 by 5 | 8 | 7 | 6 |

Each item of every table:

| library | hook | corner | cell | item | slews of the related and the constrained pin | Q stored | table | answer | difference | bound | last failing run | first passing run | settled delay | verdict |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---|---|---:|---|
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 282.3 ps | 0 | 85.38 ps | 85.38 ps | +0.000 ps | 0.744 ps | 84.88 ps, Q at 440.33 ps | 85.38 ps, Q at 438.53 ps | 398.79 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 428.6 and 347.8 ps | 0 | -57.55 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 428.6 and 347.8 ps | 1 | -57.55 ps | -57.55 ps | +0.000 ps | 0.744 ps | -58.05 ps, Q at 528.87 ps | -57.55 ps, Q at 520.18 ps | 473.81 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 586.2 and 229.1 ps | 1 | 105.15 ps | 104.99 ps | +0.164 ps | 5.249 ps | 104.82 ps, Q at 551.53 ps | 104.99 ps, Q at 550.76 ps | 500.95 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 1 | -51.43 ps | none | every run passes | 2.580 ps | none | none | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 0 | -51.43 ps | -51.59 ps | +0.161 ps | 2.580 ps | -51.75 ps, Q at 496.68 ps | -51.59 ps, Q at 496.45 ps | 451.39 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 119.87 ps | 119.69 ps | +0.187 ps | 5.984 ps | 119.50 ps, Q at 388.48 ps | 119.69 ps, Q at 387.92 ps | 352.90 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -26.86 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -26.86 ps | -26.86 ps | +0.000 ps | 2.000 ps | -26.98 ps, Q at 329.14 ps | -26.86 ps, Q at 328.95 ps | 299.06 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1387 and 988 ps | 0 | 131.60 ps | 130.78 ps | +0.823 ps | 6.539 ps | 130.57 ps, Q at 598.95 ps | 130.78 ps, Q at 598.20 ps | 543.97 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1283 and 1217 ps | 0 | 147.66 ps | 149.27 ps | -1.615 ps | 7.464 ps | 149.04 ps, Q at 588.51 ps | 149.27 ps, Q at 587.72 ps | 534.86 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D rise between points along both axes | 1387 and 1217 ps | 0 | 146.81 ps | 148.19 ps | -1.376 ps | 7.409 ps | 147.96 ps, Q at 598.39 ps | 148.19 ps, Q at 597.61 ps | 543.94 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -102.69 ps | -113.42 ps | +10.730 ps | 5.126 ps | -113.65 ps, Q at 1084.81 ps | -113.42 ps, Q stays low | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1387 and 1097 ps | 1 | -102.69 ps | -102.53 ps | -0.160 ps | 5.126 ps | -102.69 ps, Q at 651.10 ps | -102.53 ps, Q at 648.63 ps | 589.83 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -112.44 ps | -125.74 ps | +13.305 ps | 5.675 ps | -125.97 ps, Q at 1240.08 ps | -125.74 ps, Q stays low | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1283 and 1283 ps | 1 | -112.44 ps | -113.49 ps | +1.054 ps | 5.675 ps | -113.67 ps, Q at 641.14 ps | -113.49 ps, Q at 638.68 ps | 581.20 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along both axes | 1387 and 1283 ps | 0 | -112.09 ps | -124.90 ps | +12.812 ps | 5.648 ps | -125.13 ps, Q at 1102.70 ps | -124.90 ps, Q stays low | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along both axes | 1387 and 1283 ps | 1 | -112.09 ps | -112.96 ps | +0.876 ps | 5.648 ps | -113.14 ps, Q at 650.82 ps | -112.96 ps, Q at 648.29 ps | 589.83 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 293.36 ps | 291.99 ps | +1.375 ps | 14.599 ps | 291.76 ps, Q at 648.99 ps | 291.99 ps, Q at 647.91 ps | 589.83 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 410.09 ps | 413.61 ps | -3.524 ps | 20.681 ps | 413.45 ps, Q at 639.35 ps | 413.61 ps, Q at 638.66 ps | 581.20 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 402.69 ps | 406.47 ps | -3.775 ps | 20.323 ps | 406.31 ps, Q at 649.37 ps | 406.47 ps, Q at 648.67 ps | 589.83 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -243.16 ps | -349.12 ps | +105.951 ps | 12.158 ps | -349.33 ps, Q at 1149.49 ps | -349.12 ps, Q stays high | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -243.16 ps | -243.16 ps | +0.000 ps | 12.158 ps | -243.35 ps, Q at 598.49 ps | -243.16 ps, Q at 598.28 ps | 543.92 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -320.82 ps | -440.36 ps | +119.544 ps | 16.166 ps | -440.56 ps, Q at 1166.11 ps | -440.36 ps, Q stays high | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -320.82 ps | -323.32 ps | +2.506 ps | 16.166 ps | -323.45 ps, Q at 588.41 ps | -323.32 ps, Q at 588.29 ps | 534.84 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -315.05 ps | -433.35 ps | +118.295 ps | 15.870 ps | -433.55 ps, Q at 1260.94 ps | -433.35 ps, Q stays high | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -315.05 ps | -317.39 ps | +2.338 ps | 15.870 ps | -317.52 ps, Q at 598.37 ps | -317.39 ps, Q at 598.25 ps | 543.92 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -192.05 ps | -193.40 ps | +1.350 ps | 9.670 ps | -193.55 ps, Q at 597.04 ps | -193.40 ps, Q at 596.99 ps | 542.72 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -131.18 ps | -131.79 ps | +0.615 ps | 6.590 ps | -132.00 ps, Q at 586.96 ps | -131.79 ps, Q at 586.90 ps | 533.59 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1387 and 1283 ps | 0 | -142.79 ps | -143.90 ps | +1.116 ps | 7.195 ps | -144.13 ps, Q at 597.01 ps | -143.90 ps, Q at 596.94 ps | 542.70 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 625.94 ps | 629.85 ps | -3.912 ps | 31.492 ps | 629.73 ps, Q at 1635.93 ps | 629.85 ps, Q stays low | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 722.54 ps | 732.99 ps | -10.443 ps | 36.649 ps | 732.85 ps, Q at 1622.31 ps | 732.99 ps, Q stays low | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 750.00 ps | 765.24 ps | -15.234 ps | 38.262 ps | 765.09 ps, Q at 1680.98 ps | 765.24 ps, Q stays low | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 0 | 461.62 ps | 465.76 ps | -4.147 ps | 23.288 ps | 465.58 ps, Q at 581.75 ps | 465.76 ps, Q at 581.58 ps | 528.74 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 1 | 461.62 ps | 428.08 ps | +33.539 ps | 23.288 ps | 427.90 ps, Q at 632.95 ps | 428.08 ps, Q at 632.79 ps | 575.38 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 928.63 ps | 916.48 ps | +12.152 ps | 46.831 ps | 916.30 ps, Q at 596.97 ps | 916.48 ps, Q at 561.82 ps | 517.14 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 928.63 ps | 936.62 ps | -7.980 ps | 46.831 ps | 936.43 ps, Q at 647.99 ps | 936.62 ps, Q at 614.69 ps | 564.05 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 1063.09 ps | 1014.30 ps | +48.794 ps | 53.518 ps | 1014.09 ps, Q at 717.52 ps | 1014.30 ps, Q at 717.33 ps | 652.21 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 1063.09 ps | 1070.36 ps | -7.267 ps | 53.518 ps | 1070.15 ps, Q at 678.30 ps | 1070.36 ps, Q at 678.21 ps | 650.89 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 282.3 ps | 0 | 87.21 ps | 87.21 ps | +0.000 ps | 0.744 ps | 86.71 ps, Q at 434.64 ps | 87.21 ps, Q at 433.04 ps | 395.09 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 0 | -60.96 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 282.3 ps | 1 | -60.96 ps | -60.96 ps | +0.000 ps | 0.744 ps | -61.46 ps, Q at 482.24 ps | -60.96 ps, Q at 475.47 ps | 432.55 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 229.1 ps | 1 | 118.64 ps | 118.09 ps | +0.556 ps | 5.904 ps | 117.90 ps, Q at 507.34 ps | 118.09 ps, Q at 506.68 ps | 461.09 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 1 | -47.44 ps | none | every run passes | 2.372 ps | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 313.4 ps | 0 | -47.44 ps | -47.44 ps | +0.000 ps | 2.372 ps | -47.59 ps, Q at 486.84 ps | -47.44 ps, Q at 486.58 ps | 442.49 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 113.04 ps | 112.86 ps | +0.177 ps | 5.643 ps | 112.68 ps, Q at 382.10 ps | 112.86 ps, Q at 381.65 ps | 347.26 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.10 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.10 ps | -27.10 ps | +0.000 ps | 2.000 ps | -27.22 ps, Q at 330.73 ps | -27.10 ps, Q at 330.53 ps | 300.58 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1387 and 988 ps | 0 | 132.16 ps | 131.54 ps | +0.620 ps | 6.577 ps | 131.33 ps, Q at 569.68 ps | 131.54 ps, Q at 569.04 ps | 517.33 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1283 and 1217 ps | 0 | 140.25 ps | 141.78 ps | -1.534 ps | 7.089 ps | 141.56 ps, Q at 561.94 ps | 141.78 ps, Q at 561.31 ps | 510.56 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1387 and 1217 ps | 0 | 140.96 ps | 142.28 ps | -1.321 ps | 7.114 ps | 142.06 ps, Q at 569.51 ps | 142.28 ps, Q at 568.87 ps | 517.32 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -102.17 ps | -111.59 ps | +9.419 ps | 5.093 ps | -111.75 ps, Q at 877.79 ps | -111.59 ps, Q stays low | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -102.17 ps | -101.85 ps | -0.319 ps | 5.093 ps | -102.01 ps, Q at 606.27 ps | -101.85 ps, Q at 604.08 ps | 549.40 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -104.91 ps | -117.70 ps | +12.791 ps | 5.311 ps | -117.93 ps, Q at 838.58 ps | -117.70 ps, Q stays low | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -104.91 ps | -106.22 ps | +1.311 ps | 5.311 ps | -106.38 ps, Q at 590.68 ps | -106.22 ps, Q at 588.75 ps | 536.55 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -106.78 ps | -117.92 ps | +11.137 ps | 5.364 ps | -118.15 ps, Q at 859.69 ps | -117.92 ps, Q stays low | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -106.78 ps | -107.28 ps | +0.501 ps | 5.364 ps | -107.45 ps, Q at 605.36 ps | -107.28 ps, Q at 603.24 ps | 549.40 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 270.17 ps | 269.32 ps | +0.844 ps | 13.466 ps | 269.11 ps, Q at 611.85 ps | 269.32 ps, Q at 611.06 ps | 555.63 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 364.92 ps | 369.06 ps | -4.134 ps | 18.453 ps | 368.91 ps, Q at 604.71 ps | 369.06 ps, Q at 604.21 ps | 549.41 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 360.13 ps | 364.35 ps | -4.220 ps | 18.218 ps | 364.21 ps, Q at 611.22 ps | 364.35 ps, Q at 610.73 ps | 555.64 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -212.07 ps | -314.58 ps | +102.512 ps | 10.612 ps | -314.80 ps, Q at 918.52 ps | -314.58 ps, Q stays high | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -212.07 ps | -212.23 ps | +0.166 ps | 10.612 ps | -212.40 ps, Q at 569.14 ps | -212.23 ps, Q at 568.92 ps | 517.36 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -273.69 ps | -388.37 ps | +114.680 ps | 13.813 ps | -388.58 ps, Q at 906.86 ps | -388.37 ps, Q stays high | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -273.69 ps | -276.26 ps | +2.566 ps | 13.813 ps | -276.47 ps, Q at 561.77 ps | -276.26 ps, Q at 561.52 ps | 510.60 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -269.84 ps | -383.52 ps | +113.681 ps | 13.608 ps | -383.73 ps, Q at 1025.58 ps | -383.52 ps, Q stays high | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -269.84 ps | -272.16 ps | +2.319 ps | 13.608 ps | -272.37 ps, Q at 569.26 ps | -272.16 ps, Q at 569.01 ps | 517.36 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -175.49 ps | -176.72 ps | +1.234 ps | 8.836 ps | -176.86 ps, Q at 568.40 ps | -176.72 ps, Q at 568.35 ps | 516.70 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -119.69 ps | -120.25 ps | +0.561 ps | 6.012 ps | -120.43 ps, Q at 560.88 ps | -120.25 ps, Q at 560.83 ps | 509.88 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1387 and 1283 ps | 0 | -128.62 ps | -129.63 ps | +1.005 ps | 6.481 ps | -129.83 ps, Q at 568.38 ps | -129.63 ps, Q at 568.33 ps | 516.68 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 584.59 ps | 587.10 ps | -2.512 ps | 29.355 ps | 586.88 ps, Q at 1200.47 ps | 587.10 ps, Q stays low | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 664.23 ps | 673.70 ps | -9.471 ps | 33.685 ps | 673.58 ps, Q at 1378.59 ps | 673.70 ps, Q stays low | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 684.89 ps | 699.47 ps | -14.581 ps | 34.974 ps | 699.34 ps, Q at 1373.24 ps | 699.47 ps, Q stays low | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 0 | 413.03 ps | 416.90 ps | -3.872 ps | 20.845 ps | 416.74 ps, Q at 556.70 ps | 416.90 ps, Q at 556.57 ps | 505.98 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 1 | 413.03 ps | 373.66 ps | +39.367 ps | 20.845 ps | 373.50 ps, Q at 599.70 ps | 373.66 ps, Q at 599.57 ps | 545.11 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 771.39 ps | 755.57 ps | +15.819 ps | 38.946 ps | 755.42 ps, Q at 590.83 ps | 755.57 ps, Q at 543.24 ps | 496.87 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 771.39 ps | 778.92 ps | -7.533 ps | 38.946 ps | 778.77 ps, Q at 607.80 ps | 778.92 ps, Q at 580.21 ps | 536.55 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 918.40 ps | 868.89 ps | +49.508 ps | 46.189 ps | 868.72 ps, Q at 639.36 ps | 868.89 ps, Q at 639.21 ps | 581.12 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 918.40 ps | 923.78 ps | -5.381 ps | 46.189 ps | 923.60 ps, Q at 602.25 ps | 923.78 ps, Q at 602.18 ps | 578.91 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 282.3 ps | 0 | 86.39 ps | 86.39 ps | +0.000 ps | 0.744 ps | 85.89 ps, Q at 430.32 ps | 86.39 ps, Q at 428.86 ps | 390.15 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 0 | -77.12 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 1 | -77.12 ps | -77.12 ps | +0.000 ps | 0.744 ps | -77.62 ps, Q at 469.75 ps | -77.12 ps, Q at 464.50 ps | 423.16 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 229.1 ps | 1 | 106.79 ps | 106.62 ps | +0.167 ps | 5.331 ps | 106.45 ps, Q at 494.48 ps | 106.62 ps, Q at 493.95 ps | 449.37 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 313.4 ps | 1 | -52.05 ps | none | every run passes | 2.594 ps | none | none | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 313.4 ps | 0 | -52.05 ps | -51.89 ps | -0.163 ps | 2.594 ps | -52.05 ps, Q at 452.34 ps | -51.89 ps, Q at 452.04 ps | 410.95 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 105.47 ps | 105.47 ps | +0.000 ps | 5.273 ps | 105.30 ps, Q at 377.15 ps | 105.47 ps, Q at 376.76 ps | 342.74 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.68 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.68 ps | -23.56 ps | -0.125 ps | 2.000 ps | -23.68 ps, Q at 331.44 ps | -23.56 ps, Q at 331.21 ps | 301.24 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 120.56 ps | 119.62 ps | +0.942 ps | 5.981 ps | 119.43 ps, Q at 544.50 ps | 119.62 ps, Q at 544.02 ps | 494.68 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 125.95 ps | 127.32 ps | -1.378 ps | 6.366 ps | 127.13 ps, Q at 530.96 ps | 127.32 ps, Q at 530.47 ps | 482.27 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 126.33 ps | 127.12 ps | -0.790 ps | 6.356 ps | 126.93 ps, Q at 544.31 ps | 127.12 ps, Q at 543.84 ps | 494.68 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -91.18 ps | -100.01 ps | +8.833 ps | 4.523 ps | -100.15 ps, Q at 783.20 ps | -100.01 ps, Q stays low | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -91.18 ps | -90.47 ps | -0.712 ps | 4.523 ps | -90.61 ps, Q at 581.22 ps | -90.47 ps, Q at 579.46 ps | 528.22 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -92.03 ps | -103.78 ps | +11.752 ps | 4.652 ps | -104.01 ps, Q at 800.81 ps | -103.78 ps, Q stays low | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -92.03 ps | -93.03 ps | +1.007 ps | 4.652 ps | -93.18 ps, Q at 569.47 ps | -93.03 ps, Q at 567.86 ps | 516.85 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -93.48 ps | -103.99 ps | +10.506 ps | 4.689 ps | -104.22 ps, Q at 744.37 ps | -103.99 ps, Q stays low | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -93.48 ps | -93.77 ps | +0.292 ps | 4.689 ps | -93.92 ps, Q at 581.35 ps | -93.77 ps, Q at 579.62 ps | 528.22 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 229.99 ps | 229.45 ps | +0.539 ps | 11.473 ps | 229.27 ps, Q at 587.34 ps | 229.45 ps, Q at 586.77 ps | 533.73 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 306.60 ps | 310.91 ps | -4.312 ps | 15.546 ps | 310.67 ps, Q at 581.07 ps | 310.91 ps, Q at 580.35 ps | 528.23 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 302.28 ps | 306.29 ps | -4.015 ps | 15.315 ps | 306.06 ps, Q at 587.68 ps | 306.29 ps, Q at 586.95 ps | 533.74 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -163.29 ps | -264.73 ps | +101.437 ps | 8.133 ps | -264.95 ps, Q at 792.94 ps | -264.73 ps, Q stays high | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -163.29 ps | -162.66 ps | -0.638 ps | 8.133 ps | -162.78 ps, Q at 550.88 ps | -162.66 ps, Q at 550.71 ps | 500.76 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -212.41 ps | -324.86 ps | +112.448 ps | 10.712 ps | -325.08 ps, Q at 790.92 ps | -324.86 ps, Q stays high | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -212.41 ps | -214.24 ps | +1.825 ps | 10.712 ps | -214.41 ps, Q at 544.33 ps | -214.24 ps, Q at 544.12 ps | 494.68 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -208.98 ps | -320.42 ps | +111.435 ps | 10.514 ps | -320.63 ps, Q at 822.72 ps | -320.42 ps, Q stays high | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -208.98 ps | -210.29 ps | +1.306 ps | 10.514 ps | -210.45 ps, Q at 551.01 ps | -210.29 ps, Q at 550.81 ps | 500.76 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -176.22 ps | -177.18 ps | +0.964 ps | 8.859 ps | -177.32 ps, Q at 550.68 ps | -177.18 ps, Q at 550.65 ps | 500.61 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -124.40 ps | -124.99 ps | +0.583 ps | 6.249 ps | -125.18 ps, Q at 543.94 ps | -124.99 ps, Q at 543.90 ps | 494.46 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1387 and 1283 ps | 0 | -132.60 ps | -133.63 ps | +1.036 ps | 6.682 ps | -133.84 ps, Q at 550.69 ps | -133.63 ps, Q at 550.64 ps | 500.60 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 550.84 ps | 554.29 ps | -3.443 ps | 27.714 ps | 554.07 ps, Q at 1078.66 ps | 554.29 ps, Q stays low | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 615.01 ps | 624.86 ps | -9.850 ps | 31.243 ps | 624.62 ps, Q at 1075.59 ps | 624.86 ps, Q stays low | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 634.81 ps | 648.57 ps | -13.762 ps | 32.429 ps | 648.45 ps, Q at 1137.87 ps | 648.57 ps, Q stays low | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 0 | 388.08 ps | 391.56 ps | -3.487 ps | 19.578 ps | 391.41 ps, Q at 539.58 ps | 391.56 ps, Q at 539.44 ps | 490.52 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 1 | 388.08 ps | 345.69 ps | +42.389 ps | 19.578 ps | 345.52 ps, Q at 576.96 ps | 345.69 ps, Q at 576.80 ps | 524.42 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 637.41 ps | 618.11 ps | +19.297 ps | 32.157 ps | 617.99 ps, Q at 548.65 ps | 618.11 ps, Q at 507.01 ps | 482.29 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 637.41 ps | 643.14 ps | -5.727 ps | 32.157 ps | 643.01 ps, Q at 588.78 ps | 643.14 ps, Q at 556.31 ps | 516.86 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 784.77 ps | 741.85 ps | +42.917 ps | 39.438 ps | 741.70 ps, Q at 562.70 ps | 741.85 ps, Q at 562.57 ps | 511.51 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 784.77 ps | 788.75 ps | -3.985 ps | 39.438 ps | 788.60 ps, Q at 527.50 ps | 788.75 ps, Q at 527.45 ps | 507.73 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 428.6 ps | 0 | 105.25 ps | 105.25 ps | +0.000 ps | 0.744 ps | 104.75 ps, Q at 428.04 ps | 105.25 ps, Q at 426.78 ps | 388.60 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 347.8 ps | 0 | -67.55 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 347.8 ps | 1 | -67.55 ps | -67.55 ps | +0.000 ps | 0.744 ps | -68.05 ps, Q at 467.15 ps | -67.55 ps, Q at 461.87 ps | 420.85 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | 175.78 ps | 175.78 ps | +0.000 ps | 8.789 ps | 175.64 ps, Q at 491.34 ps | 175.78 ps, Q at 490.94 ps | 446.58 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 428.6 ps | 1 | -64.50 ps | none | every run passes | 3.195 ps | none | none | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 586.2 and 428.6 ps | 0 | -64.50 ps | -63.90 ps | -0.605 ps | 3.195 ps | -64.10 ps, Q at 474.59 ps | -63.90 ps, Q at 474.25 ps | 431.30 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 103.52 ps | 103.35 ps | +0.162 ps | 5.168 ps | 103.19 ps, Q at 376.38 ps | 103.35 ps, Q at 375.99 ps | 341.89 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -22.46 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -22.46 ps | -22.09 ps | -0.375 ps | 2.000 ps | -22.21 ps, Q at 331.58 ps | -22.09 ps, Q at 331.35 ps | 301.28 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | 119.66 ps | 118.91 ps | +0.748 ps | 5.946 ps | 118.73 ps, Q at 542.10 ps | 118.91 ps, Q at 541.66 ps | 492.59 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | 124.12 ps | 124.70 ps | -0.582 ps | 6.235 ps | 124.50 ps, Q at 528.29 ps | 124.70 ps, Q at 527.84 ps | 480.01 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1283 ps | 0 | 123.82 ps | 123.82 ps | +0.000 ps | 6.191 ps | 123.62 ps, Q at 542.16 ps | 123.82 ps, Q at 541.73 ps | 492.60 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -86.46 ps | -95.80 ps | +9.343 ps | 4.303 ps | -96.03 ps, Q at 715.09 ps | -95.80 ps, Q stays low | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -86.46 ps | -86.05 ps | -0.405 ps | 4.303 ps | -86.19 ps, Q at 578.28 ps | -86.05 ps, Q at 576.62 ps | 525.08 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -88.07 ps | -99.90 ps | +11.827 ps | 4.445 ps | -100.13 ps, Q at 742.36 ps | -99.90 ps, Q stays low | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -88.07 ps | -88.90 ps | +0.826 ps | 4.445 ps | -89.03 ps, Q at 565.37 ps | -88.90 ps, Q at 563.88 ps | 513.59 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -88.87 ps | -99.39 ps | +10.513 ps | 4.465 ps | -99.62 ps, Q at 842.12 ps | -99.39 ps, Q stays low | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -88.87 ps | -89.29 ps | +0.417 ps | 4.465 ps | -89.43 ps, Q at 579.17 ps | -89.29 ps, Q at 577.50 ps | 525.08 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 1097 ps | 1 | 288.13 ps | 286.56 ps | +1.576 ps | 14.328 ps | 286.33 ps, Q at 584.14 ps | 286.56 ps, Q at 583.48 ps | 530.70 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1283 ps | 1 | 333.11 ps | 332.98 ps | +0.130 ps | 16.649 ps | 332.85 ps, Q at 577.98 ps | 332.98 ps, Q at 577.60 ps | 525.10 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1283 ps | 1 | 328.61 ps | 328.35 ps | +0.257 ps | 16.417 ps | 328.22 ps, Q at 584.02 ps | 328.35 ps, Q at 583.64 ps | 530.70 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -146.74 ps | -246.93 ps | +100.185 ps | 7.280 ps | -247.15 ps, Q at 957.82 ps | -246.93 ps, Q stays high | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -146.74 ps | -145.60 ps | -1.146 ps | 7.280 ps | -145.83 ps, Q at 548.79 ps | -145.60 ps, Q at 548.48 ps | 498.80 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -193.94 ps | -304.06 ps | +110.123 ps | 9.727 ps | -304.28 ps, Q at 818.69 ps | -304.06 ps, Q stays high | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -193.94 ps | -194.55 ps | +0.606 ps | 9.727 ps | -194.70 ps, Q at 541.99 ps | -194.55 ps, Q at 541.80 ps | 492.58 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -190.12 ps | -299.42 ps | +109.299 ps | 9.521 ps | -299.64 ps, Q at 892.68 ps | -299.42 ps, Q stays high | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -190.12 ps | -190.42 ps | +0.297 ps | 9.521 ps | -190.57 ps, Q at 548.84 ps | -190.42 ps, Q at 548.65 ps | 498.80 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1387 and 1097 ps | 0 | -179.18 ps | -180.72 ps | +1.540 ps | 9.036 ps | -180.86 ps, Q at 548.66 ps | -180.72 ps, Q at 548.62 ps | 498.77 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1283 and 1283 ps | 0 | -128.26 ps | -129.26 ps | +1.002 ps | 6.463 ps | -129.46 ps, Q at 541.75 ps | -129.26 ps, Q at 541.71 ps | 492.50 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1387 and 1283 ps | 0 | -136.84 ps | -138.13 ps | +1.283 ps | 6.906 ps | -138.34 ps, Q at 548.65 ps | -138.13 ps, Q at 548.60 ps | 498.77 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 544.52 ps | 547.50 ps | -2.978 ps | 27.375 ps | 547.29 ps, Q at 992.03 ps | 547.50 ps, Q stays low | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 604.29 ps | 613.50 ps | -9.206 ps | 30.675 ps | 613.26 ps, Q at 1152.72 ps | 613.50 ps, Q stays low | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 624.53 ps | 637.71 ps | -13.174 ps | 31.885 ps | 637.46 ps, Q at 1252.97 ps | 637.71 ps, Q stays low | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 0 | 387.55 ps | 390.12 ps | -2.574 ps | 19.506 ps | 389.97 ps, Q at 537.26 ps | 390.12 ps, Q at 537.15 ps | 488.35 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1217 ps | 1 | 387.55 ps | 343.51 ps | +44.034 ps | 19.506 ps | 343.34 ps, Q at 573.41 ps | 343.51 ps, Q at 573.29 ps | 521.23 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 602.91 ps | 582.19 ps | +20.725 ps | 30.381 ps | 581.95 ps, Q at 534.09 ps | 582.19 ps, Q at 481.47 ps | 480.01 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 602.91 ps | 607.62 ps | -4.710 ps | 30.381 ps | 607.39 ps, Q at 583.13 ps | 607.62 ps, Q at 533.00 ps | 513.60 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 750.85 ps | 708.91 ps | +41.942 ps | 37.645 ps | 708.76 ps, Q at 541.30 ps | 708.91 ps, Q at 541.17 ps | 492.05 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 750.85 ps | 752.90 ps | -2.053 ps | 37.645 ps | 752.75 ps, Q at 506.64 ps | 752.90 ps, Q at 506.59 ps | 487.77 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 282.3 ps | 0 | 86.64 ps | 86.64 ps | +0.000 ps | 0.744 ps | 86.14 ps, Q at 438.76 ps | 86.64 ps, Q at 437.54 ps | 398.31 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 0 | -78.34 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 1 | -78.34 ps | -78.34 ps | +0.000 ps | 0.744 ps | -78.84 ps, Q at 511.28 ps | -78.34 ps, Q at 501.44 ps | 460.71 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 229.1 ps | 1 | 113.99 ps | 113.63 ps | +0.356 ps | 5.682 ps | 113.46 ps, Q at 539.03 ps | 113.63 ps, Q at 538.13 ps | 489.34 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | -90.82 ps | none | every run passes | 4.541 ps | none | none | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 0 | -90.82 ps | -90.82 ps | +0.000 ps | 4.541 ps | -90.96 ps, Q at 462.61 ps | -90.82 ps, Q at 462.39 ps | 420.53 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 114.75 ps | 114.75 ps | +0.000 ps | 5.737 ps | 114.57 ps, Q at 427.51 ps | 114.75 ps, Q at 426.84 ps | 388.33 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -21.97 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -21.97 ps | -21.97 ps | +0.000 ps | 2.000 ps | -22.10 ps, Q at 348.93 ps | -21.97 ps, Q at 348.71 ps | 317.03 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 124.36 ps | 123.19 ps | +1.166 ps | 6.160 ps | 123.00 ps, Q at 576.48 ps | 123.19 ps, Q at 575.70 ps | 524.01 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 144.65 ps | 145.79 ps | -1.130 ps | 7.289 ps | 145.56 ps, Q at 557.66 ps | 145.79 ps, Q at 556.84 ps | 506.88 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 140.58 ps | 141.02 ps | -0.439 ps | 7.051 ps | 140.80 ps, Q at 576.82 ps | 141.02 ps, Q at 575.99 ps | 523.97 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -94.96 ps | -106.08 ps | +11.116 ps | 4.718 ps | -106.31 ps, Q at 1307.32 ps | -106.08 ps, Q stays low | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -94.96 ps | -94.37 ps | -0.594 ps | 4.718 ps | -94.51 ps, Q at 652.15 ps | -94.37 ps, Q at 649.39 ps | 590.78 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -108.40 ps | -122.92 ps | +14.514 ps | 5.480 ps | -123.15 ps, Q at 1214.43 ps | -122.92 ps, Q stays low | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -108.40 ps | -109.59 ps | +1.186 ps | 5.480 ps | -109.76 ps, Q at 633.37 ps | -109.59 ps, Q at 630.50 ps | 573.97 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -105.37 ps | -118.44 ps | +13.067 ps | 5.285 ps | -118.67 ps, Q at 1237.44 ps | -118.44 ps, Q stays low | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -105.37 ps | -105.70 ps | +0.329 ps | 5.285 ps | -105.86 ps, Q at 651.80 ps | -105.70 ps, Q at 648.91 ps | 590.78 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 236.47 ps | 235.73 ps | +0.739 ps | 11.786 ps | 235.54 ps, Q at 659.49 ps | 235.73 ps, Q at 658.48 ps | 599.37 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 337.01 ps | 340.30 ps | -3.291 ps | 17.015 ps | 340.17 ps, Q at 650.40 ps | 340.30 ps, Q at 649.73 ps | 590.78 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 330.10 ps | 333.20 ps | -3.095 ps | 16.660 ps | 333.07 ps, Q at 659.48 ps | 333.20 ps, Q at 658.82 ps | 599.37 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -179.30 ps | -283.49 ps | +104.195 ps | 8.972 ps | -283.71 ps, Q at 1288.76 ps | -283.49 ps, Q stays high | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -179.30 ps | -179.44 ps | +0.140 ps | 8.972 ps | -179.58 ps, Q at 586.14 ps | -179.44 ps, Q at 585.96 ps | 532.70 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -246.67 ps | -362.71 ps | +116.038 ps | 12.478 ps | -362.92 ps, Q at 1222.16 ps | -362.71 ps, Q stays high | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -246.67 ps | -249.57 ps | +2.891 ps | 12.478 ps | -249.76 ps, Q at 576.55 ps | -249.57 ps, Q at 576.33 ps | 523.95 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -240.78 ps | -355.52 ps | +114.733 ps | 12.152 ps | -355.73 ps, Q at 1323.45 ps | -355.52 ps, Q stays high | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -240.78 ps | -243.04 ps | +2.257 ps | 12.152 ps | -243.23 ps, Q at 586.15 ps | -243.04 ps, Q at 585.93 ps | 532.70 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -225.50 ps | -227.27 ps | +1.762 ps | 11.363 ps | -227.44 ps, Q at 574.45 ps | -227.27 ps, Q at 574.38 ps | 522.16 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -166.28 ps | -166.93 ps | +0.650 ps | 8.347 ps | -167.06 ps, Q at 555.55 ps | -166.93 ps, Q at 555.50 ps | 505.00 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1283 and 1283 ps | 0 | -186.52 ps | -188.27 ps | +1.749 ps | 9.413 ps | -188.41 ps, Q at 574.35 ps | -188.27 ps, Q at 574.30 ps | 522.13 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 575.36 ps | 578.06 ps | -2.697 ps | 28.903 ps | 577.83 ps, Q at 1456.27 ps | 578.06 ps, Q stays low | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 653.45 ps | 657.03 ps | -3.574 ps | 32.851 ps | 656.90 ps, Q at 1932.26 ps | 657.03 ps, Q stays low | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 679.77 ps | 688.01 ps | -8.232 ps | 34.400 ps | 687.87 ps, Q at 2155.21 ps | 688.01 ps, Q stays low | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1097 ps | 0 | 397.51 ps | 404.03 ps | -6.522 ps | 20.202 ps | 403.88 ps, Q at 557.59 ps | 404.03 ps, Q at 557.40 ps | 506.86 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1097 ps | 1 | 397.51 ps | 385.24 ps | +12.267 ps | 20.202 ps | 385.09 ps, Q at 631.49 ps | 385.24 ps, Q at 631.29 ps | 573.97 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 883.34 ps | 879.03 ps | +4.313 ps | 44.572 ps | 878.85 ps, Q at 566.81 ps | 879.03 ps, Q at 556.46 ps | 507.10 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 883.34 ps | 891.45 ps | -8.109 ps | 44.572 ps | 891.28 ps, Q at 657.89 ps | 891.45 ps, Q at 625.17 ps | 573.97 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 0 | 760.09 ps | 732.18 ps | +27.910 ps | 38.806 ps | 732.03 ps, Q at 522.68 ps | 732.18 ps, Q at 522.54 ps | 475.11 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 1 | 760.09 ps | 776.12 ps | -16.033 ps | 38.806 ps | 775.97 ps, Q at 1765.68 ps | 776.12 ps, Q at 492.96 ps | 474.38 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 313.4 and 428.6 ps | 0 | 111.73 ps | 111.73 ps | +0.000 ps | 0.744 ps | 111.23 ps, Q at 448.55 ps | 111.73 ps, Q at 447.41 ps | 406.87 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 0 | -78.89 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 1 | -78.89 ps | -78.89 ps | +0.000 ps | 0.744 ps | -79.39 ps, Q at 509.24 ps | -78.89 ps, Q at 502.10 ps | 457.94 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | 189.21 ps | 189.06 ps | +0.148 ps | 9.453 ps | 188.91 ps, Q at 533.56 ps | 189.06 ps, Q at 533.00 ps | 484.68 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | -91.31 ps | none | every run passes | 4.565 ps | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 0 | -91.31 ps | -91.31 ps | +0.000 ps | 4.565 ps | -91.45 ps, Q at 470.59 ps | -91.31 ps, Q at 470.37 ps | 427.80 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 118.90 ps | 118.71 ps | +0.186 ps | 5.936 ps | 118.52 ps, Q at 427.91 ps | 118.71 ps, Q at 427.34 ps | 388.77 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.83 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.83 ps | -27.71 ps | -0.125 ps | 2.000 ps | -27.83 ps, Q at 362.79 ps | -27.71 ps, Q at 362.59 ps | 329.80 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 129.58 ps | 128.57 ps | +1.012 ps | 6.428 ps | 128.37 ps, Q at 569.01 ps | 128.57 ps, Q at 568.33 ps | 516.72 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 141.66 ps | 142.99 ps | -1.328 ps | 7.149 ps | 142.77 ps, Q at 553.97 ps | 142.99 ps, Q at 553.29 ps | 503.00 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 140.77 ps | 141.43 ps | -0.660 ps | 7.072 ps | 141.21 ps, Q at 568.94 ps | 141.43 ps, Q at 568.24 ps | 516.70 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -98.56 ps | -109.11 ps | +10.549 ps | 4.905 ps | -109.34 ps, Q at 1039.70 ps | -109.11 ps, Q stays low | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -98.56 ps | -98.10 ps | -0.462 ps | 4.905 ps | -98.25 ps, Q at 629.43 ps | -98.10 ps, Q at 627.19 ps | 571.40 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -104.98 ps | -118.70 ps | +13.719 ps | 5.315 ps | -118.93 ps, Q at 962.04 ps | -118.70 ps, Q stays low | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -104.98 ps | -106.30 ps | +1.312 ps | 5.315 ps | -106.46 ps, Q at 615.94 ps | -106.30 ps, Q at 613.74 ps | 558.08 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -105.13 ps | -117.49 ps | +12.354 ps | 5.273 ps | -117.72 ps, Q at 934.99 ps | -117.49 ps, Q stays low | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -105.13 ps | -105.46 ps | +0.329 ps | 5.273 ps | -105.63 ps, Q at 628.90 ps | -105.46 ps, Q at 626.65 ps | 571.40 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 238.40 ps | 237.28 ps | +1.117 ps | 11.864 ps | 237.09 ps, Q at 635.87 ps | 237.28 ps, Q at 635.09 ps | 578.01 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 325.40 ps | 328.32 ps | -2.923 ps | 16.416 ps | 328.19 ps, Q at 628.68 ps | 328.32 ps, Q at 628.19 ps | 571.40 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 319.80 ps | 323.05 ps | -3.248 ps | 16.152 ps | 322.92 ps, Q at 636.17 ps | 323.05 ps, Q at 635.68 ps | 578.01 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -175.08 ps | -276.87 ps | +101.789 ps | 8.781 ps | -277.09 ps, Q at 1012.10 ps | -276.87 ps, Q stays high | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -175.08 ps | -175.63 ps | +0.547 ps | 8.781 ps | -175.76 ps, Q at 576.08 ps | -175.63 ps, Q at 575.89 ps | 523.60 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -231.64 ps | -344.49 ps | +112.852 ps | 11.745 ps | -344.70 ps, Q at 1162.53 ps | -344.49 ps, Q stays high | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -231.64 ps | -234.89 ps | +3.257 ps | 11.745 ps | -235.07 ps, Q at 568.68 ps | -234.89 ps, Q at 568.46 ps | 516.79 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -227.58 ps | -339.40 ps | +111.822 ps | 11.503 ps | -339.61 ps, Q at 1065.68 ps | -339.40 ps, Q stays high | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -227.58 ps | -230.07 ps | +2.489 ps | 11.503 ps | -230.25 ps, Q at 576.03 ps | -230.07 ps, Q at 575.81 ps | 523.60 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -225.39 ps | -226.97 ps | +1.585 ps | 11.349 ps | -227.15 ps, Q at 567.14 ps | -226.97 ps, Q at 567.08 ps | 515.55 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -172.35 ps | -172.89 ps | +0.539 ps | 8.645 ps | -173.03 ps, Q at 551.97 ps | -172.89 ps, Q at 551.92 ps | 501.76 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1283 and 1283 ps | 0 | -188.46 ps | -190.37 ps | +1.914 ps | 9.518 ps | -190.52 ps, Q at 567.11 ps | -190.37 ps, Q at 567.06 ps | 515.53 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 554.24 ps | 557.71 ps | -3.464 ps | 27.885 ps | 557.49 ps, Q at 1254.78 ps | 557.71 ps, Q stays low | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 621.57 ps | 627.16 ps | -5.584 ps | 31.358 ps | 626.92 ps, Q at 1322.26 ps | 627.16 ps, Q stays low | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 643.16 ps | 652.84 ps | -9.673 ps | 32.642 ps | 652.71 ps, Q at 1590.82 ps | 652.84 ps, Q stays low | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 0 | 392.00 ps | 393.69 ps | -1.684 ps | 19.684 ps | 393.53 ps, Q at 568.59 ps | 393.69 ps, Q at 568.45 ps | 516.79 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 1 | 392.00 ps | 367.20 ps | +24.806 ps | 19.684 ps | 367.04 ps, Q at 628.69 ps | 367.20 ps, Q at 628.52 ps | 571.40 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 768.44 ps | 759.58 ps | +8.855 ps | 38.774 ps | 759.43 ps, Q at 554.05 ps | 759.58 ps, Q at 543.65 ps | 503.15 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 768.44 ps | 775.49 ps | -7.054 ps | 38.774 ps | 775.34 ps, Q at 631.49 ps | 775.49 ps, Q at 609.51 ps | 558.08 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 0 | 704.58 ps | 673.89 ps | +30.688 ps | 36.096 ps | 673.75 ps, Q at 497.44 ps | 673.89 ps, Q at 497.32 ps | 452.16 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 801.8 ps | 1, clock 1 | 704.58 ps | 721.92 ps | -17.339 ps | 36.096 ps | 721.78 ps, Q at 467.75 ps | 721.92 ps, Q at 467.70 ps | 451.16 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 347.8 and 428.6 ps | 0 | 108.04 ps | 108.04 ps | +0.000 ps | 0.744 ps | 107.54 ps, Q at 460.31 ps | 108.04 ps, Q at 459.21 ps | 418.34 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 0 | -77.79 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 282.3 and 428.6 ps | 1 | -77.79 ps | -77.29 ps | -0.500 ps | 0.744 ps | -77.79 ps, Q at 500.30 ps | -77.29 ps, Q at 495.16 ps | 454.19 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 586.2 and 428.6 ps | 1 | 170.73 ps | 169.66 ps | +1.067 ps | 8.483 ps | 169.53 ps, Q at 549.26 ps | 169.66 ps, Q at 548.83 ps | 499.27 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | -88.13 ps | none | every run passes | 4.386 ps | none | none | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 0 | -88.13 ps | -87.72 ps | -0.413 ps | 4.386 ps | -87.86 ps, Q at 474.73 ps | -87.72 ps, Q at 474.49 ps | 431.54 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.07 ps | 122.07 ps | +0.000 ps | 6.104 ps | 121.88 ps, Q at 427.82 ps | 122.07 ps, Q at 427.33 ps | 388.87 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -31.98 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -31.98 ps | -31.61 ps | -0.375 ps | 2.000 ps | -31.73 ps, Q at 373.77 ps | -31.61 ps, Q at 373.56 ps | 339.69 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 126.42 ps | 125.63 ps | +0.790 ps | 6.282 ps | 125.44 ps, Q at 560.75 ps | 125.63 ps, Q at 560.20 ps | 509.41 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 134.15 ps | 135.40 ps | -1.258 ps | 6.770 ps | 135.19 ps, Q at 547.75 ps | 135.40 ps, Q at 547.21 ps | 497.91 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 134.25 ps | 134.88 ps | -0.629 ps | 6.744 ps | 134.67 ps, Q at 560.37 ps | 134.88 ps, Q at 559.82 ps | 509.41 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -94.57 ps | -105.19 ps | +10.614 ps | 4.699 ps | -105.42 ps, Q at 939.32 ps | -105.19 ps, Q stays low | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -94.57 ps | -93.98 ps | -0.591 ps | 4.699 ps | -94.13 ps, Q at 609.62 ps | -93.98 ps, Q at 607.82 ps | 554.09 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -97.34 ps | -110.77 ps | +13.431 ps | 4.920 ps | -111.00 ps, Q at 925.72 ps | -110.77 ps, Q stays low | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -97.34 ps | -98.40 ps | +1.065 ps | 4.920 ps | -98.56 ps, Q at 598.40 ps | -98.40 ps, Q at 596.69 ps | 543.12 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -98.42 ps | -110.58 ps | +12.152 ps | 4.937 ps | -110.81 ps, Q at 1022.10 ps | -110.58 ps, Q stays low | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -98.42 ps | -98.73 ps | +0.308 ps | 4.937 ps | -98.89 ps, Q at 610.15 ps | -98.73 ps, Q at 608.34 ps | 554.09 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 232.79 ps | 231.52 ps | +1.273 ps | 11.576 ps | 231.34 ps, Q at 615.75 ps | 231.52 ps, Q at 615.12 ps | 559.45 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 306.76 ps | 310.11 ps | -3.355 ps | 15.506 ps | 309.87 ps, Q at 610.04 ps | 310.11 ps, Q at 609.27 ps | 554.10 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 302.63 ps | 305.94 ps | -3.310 ps | 15.297 ps | 305.70 ps, Q at 615.98 ps | 305.94 ps, Q at 615.20 ps | 559.45 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -162.29 ps | -263.90 ps | +101.611 ps | 8.083 ps | -264.13 ps, Q at 924.67 ps | -263.90 ps, Q stays high | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -162.29 ps | -161.66 ps | -0.634 ps | 8.083 ps | -161.79 ps, Q at 566.61 ps | -161.66 ps, Q at 566.42 ps | 515.08 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -209.68 ps | -321.80 ps | +112.114 ps | 10.582 ps | -322.01 ps, Q at 915.62 ps | -321.80 ps, Q stays high | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -209.68 ps | -211.65 ps | +1.966 ps | 10.582 ps | -211.81 ps, Q at 560.57 ps | -211.65 ps, Q at 560.35 ps | 509.46 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -206.49 ps | -317.81 ps | +111.326 ps | 10.389 ps | -318.03 ps, Q at 880.63 ps | -317.81 ps, Q stays high | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -206.49 ps | -207.78 ps | +1.291 ps | 10.389 ps | -207.94 ps, Q at 566.68 ps | -207.78 ps, Q at 566.46 ps | 515.08 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -229.48 ps | -231.27 ps | +1.793 ps | 11.563 ps | -231.45 ps, Q at 559.73 ps | -231.27 ps, Q at 559.67 ps | 508.81 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -181.84 ps | -182.69 ps | +0.852 ps | 9.135 ps | -182.83 ps, Q at 546.98 ps | -182.69 ps, Q at 546.93 ps | 497.22 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1283 and 1283 ps | 0 | -195.57 ps | -197.56 ps | +1.986 ps | 9.878 ps | -197.71 ps, Q at 559.70 ps | -197.56 ps, Q at 559.65 ps | 508.80 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 537.84 ps | 540.99 ps | -3.151 ps | 27.050 ps | 540.78 ps, Q at 1175.86 ps | 540.99 ps, Q stays low | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 596.52 ps | 602.35 ps | -5.825 ps | 30.117 ps | 602.11 ps, Q at 1248.37 ps | 602.35 ps, Q stays low | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 614.90 ps | 624.51 ps | -9.608 ps | 31.225 ps | 624.27 ps, Q at 1270.60 ps | 624.51 ps, Q stays low | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 0 | 365.21 ps | 366.35 ps | -1.141 ps | 18.318 ps | 366.21 ps, Q at 560.50 ps | 366.35 ps, Q at 560.36 ps | 509.46 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 1 | 365.21 ps | 333.40 ps | +31.813 ps | 18.318 ps | 333.25 ps, Q at 609.63 ps | 333.40 ps, Q at 609.49 ps | 554.09 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 658.01 ps | 643.36 ps | +14.651 ps | 33.158 ps | 643.23 ps, Q at 566.30 ps | 643.36 ps, Q at 546.80 ps | 497.97 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 658.01 ps | 663.15 ps | -5.141 ps | 33.158 ps | 663.03 ps, Q at 611.41 ps | 663.15 ps, Q at 593.57 ps | 543.13 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 771.68 ps | 730.38 ps | +41.297 ps | 38.712 ps | 730.23 ps, Q at 551.05 ps | 730.38 ps, Q at 550.93 ps | 500.86 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 771.68 ps | 774.24 ps | -2.562 ps | 38.712 ps | 774.09 ps, Q at 519.87 ps | 774.24 ps, Q at 519.81 ps | 498.39 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 347.8 and 428.6 ps | 0 | 107.56 ps | 107.56 ps | +0.000 ps | 0.744 ps | 107.06 ps, Q at 461.23 ps | 107.56 ps, Q at 460.16 ps | 419.26 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 428.6 and 428.6 ps | 0 | -68.36 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 428.6 and 428.6 ps | 1 | -68.36 ps | -68.36 ps | +0.000 ps | 0.744 ps | -68.86 ps, Q at 529.92 ps | -68.36 ps, Q at 524.08 ps | 477.38 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 586.2 and 428.6 ps | 1 | 169.76 ps | 168.83 ps | +0.928 ps | 8.441 ps | 168.70 ps, Q at 546.94 ps | 168.83 ps, Q at 546.53 ps | 497.18 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 1 | -87.40 ps | none | every run passes | 4.322 ps | none | none | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 428.6 and 428.6 ps | 0 | -87.40 ps | -86.45 ps | -0.956 ps | 4.322 ps | -86.58 ps, Q at 475.43 ps | -86.45 ps, Q at 475.18 ps | 432.15 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 123.29 ps | 123.10 ps | +0.193 ps | 6.155 ps | 122.91 ps, Q at 428.28 ps | 123.10 ps, Q at 427.79 ps | 389.11 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.20 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.20 ps | -32.45 ps | -0.750 ps | 2.000 ps | -32.58 ps, Q at 376.34 ps | -32.45 ps, Q at 376.12 ps | 342.11 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D rise between points along the related pin's axis | 1283 and 988 ps | 0 | 124.20 ps | 123.23 ps | +0.970 ps | 6.162 ps | 123.04 ps, Q at 559.11 ps | 123.23 ps, Q at 558.61 ps | 508.16 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D rise between points along the constrained pin's axis | 1097 and 1217 ps | 0 | 131.30 ps | 132.12 ps | -0.821 ps | 6.606 ps | 131.91 ps, Q at 546.94 ps | 132.12 ps, Q at 546.43 ps | 496.92 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D rise between points along both axes | 1283 and 1217 ps | 0 | 131.11 ps | 131.52 ps | -0.410 ps | 6.576 ps | 131.31 ps, Q at 559.26 ps | 131.52 ps, Q at 558.75 ps | 508.16 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -91.54 ps | -102.78 ps | +11.240 ps | 4.563 ps | -103.01 ps, Q at 803.86 ps | -102.78 ps, Q stays low | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the related pin's axis | 1283 and 1097 ps | 1 | -91.54 ps | -91.25 ps | -0.286 ps | 4.563 ps | -91.39 ps, Q at 606.62 ps | -91.25 ps, Q at 604.92 ps | 550.42 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -93.96 ps | -107.76 ps | +13.795 ps | 4.757 ps | -107.99 ps, Q at 881.16 ps | -107.76 ps, Q stays low | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along the constrained pin's axis | 1097 and 1283 ps | 1 | -93.96 ps | -95.14 ps | +1.175 ps | 4.757 ps | -95.28 ps, Q at 594.44 ps | -95.14 ps, Q at 592.87 ps | 539.76 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 0 | -94.94 ps | -107.67 ps | +12.733 ps | 4.769 ps | -107.90 ps, Q at 796.43 ps | -107.67 ps, Q stays low | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise between points along both axes | 1283 and 1283 ps | 1 | -94.94 ps | -95.38 ps | +0.445 ps | 4.769 ps | -95.53 ps, Q at 605.90 ps | -95.38 ps, Q at 604.24 ps | 550.42 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall between points along the related pin's axis | 1387 and 801.8 ps | 1 | 228.87 ps | 227.98 ps | +0.894 ps | 11.399 ps | 227.80 ps, Q at 611.52 ps | 227.98 ps, Q at 610.92 ps | 555.63 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall between points along the constrained pin's axis | 1283 and 1097 ps | 1 | 299.77 ps | 303.28 ps | -3.513 ps | 15.164 ps | 303.05 ps, Q at 606.04 ps | 303.28 ps, Q at 605.31 ps | 550.43 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall between points along both axes | 1387 and 1097 ps | 1 | 295.76 ps | 299.23 ps | -3.466 ps | 14.961 ps | 299.00 ps, Q at 611.66 ps | 299.23 ps, Q at 610.94 ps | 555.63 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 1 | -157.62 ps | -258.56 ps | +100.939 ps | 7.813 ps | -258.78 ps, Q at 872.21 ps | -258.56 ps, Q stays high | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the related pin's axis | 1387 and 988 ps | 0 | -157.62 ps | -156.26 ps | -1.355 ps | 7.813 ps | -156.39 ps, Q at 565.12 ps | -156.26 ps, Q at 564.94 ps | 513.70 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 1 | -202.98 ps | -313.94 ps | +110.956 ps | 10.197 ps | -314.16 ps, Q at 932.46 ps | -313.94 ps, Q stays high | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along the constrained pin's axis | 1283 and 1217 ps | 0 | -202.98 ps | -203.94 ps | +0.951 ps | 10.197 ps | -204.09 ps, Q at 559.00 ps | -203.94 ps, Q at 558.79 ps | 508.18 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 1 | -199.84 ps | -310.01 ps | +110.166 ps | 10.016 ps | -310.23 ps, Q at 884.18 ps | -310.01 ps, Q stays high | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall between points along both axes | 1387 and 1217 ps | 0 | -199.84 ps | -200.31 ps | +0.468 ps | 10.016 ps | -200.47 ps, Q at 565.25 ps | -200.31 ps, Q at 565.04 ps | 513.70 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | recovery_rising RESET_B rise between points along the related pin's axis | 1283 and 1097 ps | 0 | -231.94 ps | -234.11 ps | +2.174 ps | 11.706 ps | -234.30 ps, Q at 558.55 ps | -234.11 ps, Q at 558.49 ps | 507.72 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | recovery_rising RESET_B rise between points along the constrained pin's axis | 1097 and 1283 ps | 0 | -185.57 ps | -186.58 ps | +1.015 ps | 9.329 ps | -186.73 ps, Q at 546.03 ps | -186.58 ps, Q at 545.99 ps | 496.38 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | recovery_rising RESET_B rise between points along both axes | 1283 and 1283 ps | 0 | -199.13 ps | -201.31 ps | +2.178 ps | 10.066 ps | -201.47 ps, Q at 558.52 ps | -201.31 ps, Q at 558.47 ps | 507.71 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | removal_rising RESET_B rise between points along the related pin's axis | 1097 and 428.6 ps | 0 | 535.03 ps | 537.75 ps | -2.717 ps | 26.887 ps | 537.54 ps, Q at 1095.75 ps | 537.75 ps, Q stays low | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | removal_rising RESET_B rise between points along the constrained pin's axis | 801.8 and 801.8 ps | 0 | 591.37 ps | 596.68 ps | -5.313 ps | 29.834 ps | 596.45 ps, Q at 1123.51 ps | 596.68 ps, Q stays low | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | removal_rising RESET_B rise between points along both axes | 1097 and 801.8 ps | 0 | 609.37 ps | 618.41 ps | -9.045 ps | 30.921 ps | 618.17 ps, Q at 1150.75 ps | 618.41 ps, Q stays low | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 0 | 361.25 ps | 362.52 ps | -1.270 ps | 18.126 ps | 362.38 ps, Q at 559.00 ps | 362.52 ps, Q at 558.86 ps | 508.18 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK rise between points along the related pin's axis | 1283 ps | 1 | 361.25 ps | 327.52 ps | +33.726 ps | 18.126 ps | 327.38 ps, Q at 605.58 ps | 327.52 ps, Q at 605.44 ps | 550.42 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 0 | 625.74 ps | 610.58 ps | +15.155 ps | 31.580 ps | 610.46 ps, Q at 552.30 ps | 610.58 ps, Q at 535.70 ps | 496.94 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | min_pulse_width CLK fall between points along the related pin's axis | 1097 ps | 1 | 625.74 ps | 631.60 ps | -5.866 ps | 31.580 ps | 631.48 ps, Q at 602.41 ps | 631.60 ps, Q at 586.89 ps | 539.77 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 0 | 750.97 ps | 708.14 ps | +42.829 ps | 37.629 ps | 707.99 ps, Q at 538.71 ps | 708.14 ps, Q at 538.59 ps | 489.72 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | min_pulse_width RESET_B fall between points along the related pin's axis | 1097 ps | 1, clock 1 | 750.97 ps | 752.58 ps | -1.613 ps | 37.629 ps | 752.43 ps, Q at 506.92 ps | 752.58 ps, Q at 506.87 ps | 486.83 ps | pass |
