# Constraint check

Written by `mostrain constraints` in the build at commit 770556c. The setup and the hold of each flip-flop's data pin are read from every written library. The rising data pin's tables are read at their middle entry, and each is compared with a sweep of the separation from 5 ps below the table value to 5 ps above it, 0.5 ps apart. The falling data pin's tables are read at their middle entry and at the first entry of both axes, and each is compared with a bisection of the separation from 2 arc bounds at the table value below it to as many above, halved until its interval is no wider than the characterisation's last one, 0.244 ps. Every run sets the stored level with edges and makes its events as the setting ends, in a session of its own. A setup moves Q to the level that D takes. It passes where Q crosses its output threshold within 1.1 times the settled delay, that of a run whose data pin leads by 2 ns, and ends within 10 % of the swing from the new rail. A hold is run from both stored levels. From the level that D leaves, a run passes where Q never moves more than 10 % of the swing. From the other level the clock must capture the level that D leaves, and a run passes as a setup's does, against the settled delay of a run whose data pin follows by 2 ns. Q's times run from the clock's crossing of its input threshold.

Each row is one stored level of an item. Its answer is its smallest passing separation above its largest failing one, and its difference is the table value less that answer. The item's answer is the largest of its rows', and a stored level whose runs all pass lies below them and adds nothing. A swept table value must lie within 0.744 ps of the item's answer, the sweep's spacing and the bisection's last interval. A bisected one must lie within the arc bound of the item's answer. The verdict is the item's. Every run is in build/constraints/LIB/HOOK.json.

| library | hook | corner | cell | item | CLK and D slews | Q stored | table | answer | difference | bound | last failing run | first passing run | settled delay | verdict |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---|---|---:|---|
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 76.17 ps | 76.17 ps | +0.000 ps | 0.744 ps | 75.67 ps, Q at 377.59 ps | 76.17 ps, Q at 376.60 ps | 342.46 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.92 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.92 ps | -44.92 ps | +0.000 ps | 0.744 ps | -45.42 ps, Q at 443.94 ps | -44.92 ps, Q at 433.73 ps | 395.16 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.74 ps | 135.53 ps | +0.212 ps | 6.776 ps | 135.32 ps, Q at 435.43 ps | 135.53 ps, Q at 434.65 ps | 395.18 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -44.19 ps | none | every run passes | 2.209 ps | none | none | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -44.19 ps | -44.19 ps | +0.000 ps | 2.209 ps | -44.33 ps, Q at 376.52 ps | -44.19 ps, Q at 376.30 ps | 342.15 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 119.87 ps | 119.69 ps | +0.187 ps | 5.984 ps | 119.50 ps, Q at 388.48 ps | 119.69 ps, Q at 387.92 ps | 352.90 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -26.86 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -26.86 ps | -26.86 ps | +0.000 ps | 2.000 ps | -26.98 ps, Q at 329.14 ps | -26.86 ps, Q at 328.95 ps | 299.06 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 76.42 ps | 76.42 ps | +0.000 ps | 0.744 ps | 75.92 ps, Q at 376.69 ps | 76.42 ps, Q at 375.63 ps | 341.80 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.12 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.12 ps | -47.12 ps | +0.000 ps | 0.744 ps | -47.62 ps, Q at 433.15 ps | -47.12 ps, Q at 425.90 ps | 387.66 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 126.95 ps | 126.75 ps | +0.198 ps | 6.338 ps | 126.56 ps, Q at 427.00 ps | 126.75 ps, Q at 426.39 ps | 387.68 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.50 ps | none | every run passes | 2.082 ps | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.50 ps | -41.63 ps | +0.130 ps | 2.082 ps | -41.76 ps, Q at 375.90 ps | -41.63 ps, Q at 375.68 ps | 341.68 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 113.04 ps | 112.86 ps | +0.177 ps | 5.643 ps | 112.68 ps, Q at 382.11 ps | 112.86 ps, Q at 381.65 ps | 347.26 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.10 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.10 ps | -27.10 ps | +0.000 ps | 2.000 ps | -27.22 ps, Q at 330.73 ps | -27.10 ps, Q at 330.53 ps | 300.58 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 76.90 ps | 76.90 ps | +0.000 ps | 0.744 ps | 76.40 ps, Q at 374.70 ps | 76.90 ps, Q at 373.65 ps | 340.02 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -48.10 ps | +0.000 ps | 0.744 ps | -48.60 ps, Q at 424.95 ps | -48.10 ps, Q at 418.84 ps | 380.93 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 117.19 ps | 117.00 ps | +0.183 ps | 5.850 ps | 116.82 ps, Q at 419.47 ps | 117.00 ps, Q at 418.97 ps | 380.95 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -34.67 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -34.67 ps | -34.67 ps | +0.000 ps | 2.000 ps | -34.79 ps, Q at 374.18 ps | -34.67 ps, Q at 373.94 ps | 340.01 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 105.47 ps | 105.47 ps | +0.000 ps | 5.273 ps | 105.30 ps, Q at 377.15 ps | 105.47 ps, Q at 376.76 ps | 342.74 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.68 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.68 ps | -23.56 ps | -0.125 ps | 2.000 ps | -23.68 ps, Q at 331.44 ps | -23.56 ps, Q at 331.21 ps | 301.24 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 77.15 ps | 77.15 ps | +0.000 ps | 0.744 ps | 76.65 ps, Q at 373.70 ps | 77.15 ps, Q at 372.68 ps | 339.32 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -47.60 ps | -0.500 ps | 0.744 ps | -48.10 ps, Q at 417.86 ps | -47.60 ps, Q at 412.98 ps | 379.35 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 114.26 ps | 114.08 ps | +0.179 ps | 5.704 ps | 113.90 ps, Q at 417.79 ps | 114.08 ps, Q at 417.32 ps | 379.39 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -32.47 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -32.47 ps | -32.10 ps | -0.375 ps | 2.000 ps | -32.22 ps, Q at 373.38 ps | -32.10 ps, Q at 373.13 ps | 339.32 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 103.52 ps | 103.35 ps | +0.162 ps | 5.168 ps | 103.19 ps, Q at 376.37 ps | 103.35 ps, Q at 375.99 ps | 341.89 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -22.46 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -22.46 ps | -22.09 ps | -0.375 ps | 2.000 ps | -22.21 ps, Q at 331.58 ps | -22.09 ps, Q at 331.35 ps | 301.28 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.32 ps | 80.32 ps | +0.000 ps | 0.744 ps | 79.82 ps, Q at 386.48 ps | 80.32 ps, Q at 385.64 ps | 350.65 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.41 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.41 ps | -45.41 ps | +0.000 ps | 0.744 ps | -45.91 ps, Q at 457.37 ps | -45.41 ps, Q at 446.81 ps | 408.90 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 140.38 ps | 140.38 ps | +0.000 ps | 7.019 ps | 140.16 ps, Q at 450.04 ps | 140.38 ps, Q at 449.22 ps | 408.92 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -45.17 ps | none | every run passes | 2.265 ps | none | none | none | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -45.17 ps | -45.31 ps | +0.141 ps | 2.265 ps | -45.45 ps, Q at 385.47 ps | -45.31 ps, Q at 385.24 ps | 350.33 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 124.27 ps | 124.27 ps | +0.000 ps | 6.213 ps | 124.07 ps, Q at 403.65 ps | 124.27 ps, Q at 403.04 ps | 366.73 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.83 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.83 ps | -27.96 ps | +0.125 ps | 2.000 ps | -28.08 ps, Q at 338.04 ps | -27.96 ps, Q at 337.84 ps | 307.22 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.83 ps | 79.83 ps | +0.000 ps | 0.744 ps | 79.33 ps, Q at 385.21 ps | 79.83 ps, Q at 384.29 ps | 349.59 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.85 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.85 ps | -47.85 ps | +0.000 ps | 0.744 ps | -48.35 ps, Q at 447.34 ps | -47.85 ps, Q at 439.50 ps | 400.19 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 131.35 ps | 131.35 ps | +0.000 ps | 6.567 ps | 131.14 ps, Q at 440.44 ps | 131.35 ps, Q at 439.80 ps | 400.22 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.97 ps | none | every run passes | 2.155 ps | none | none | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.97 ps | -43.10 ps | +0.134 ps | 2.155 ps | -43.24 ps, Q at 384.58 ps | -43.10 ps, Q at 384.35 ps | 349.48 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.19 ps | 117.19 ps | +0.000 ps | 5.859 ps | 117.00 ps, Q at 396.02 ps | 117.19 ps, Q at 395.54 ps | 359.84 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.32 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.32 ps | -28.45 ps | +0.125 ps | 2.000 ps | -28.57 ps, Q at 339.35 ps | -28.45 ps, Q at 339.17 ps | 308.37 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.08 ps | 80.08 ps | +0.000 ps | 0.744 ps | 79.58 ps, Q at 382.82 ps | 80.08 ps, Q at 381.89 ps | 347.49 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.07 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.07 ps | -48.57 ps | -0.500 ps | 0.744 ps | -49.07 ps, Q at 431.92 ps | -48.57 ps, Q at 426.44 ps | 392.17 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 121.34 ps | 121.34 ps | +0.000 ps | 6.067 ps | 121.15 ps, Q at 431.59 ps | 121.34 ps, Q at 431.07 ps | 392.21 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -36.38 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -36.38 ps | -36.25 ps | -0.125 ps | 2.000 ps | -36.38 ps, Q at 382.40 ps | -36.25 ps, Q at 382.16 ps | 347.49 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 109.62 ps | 109.62 ps | +0.000 ps | 5.481 ps | 109.45 ps, Q at 389.49 ps | 109.62 ps, Q at 389.08 ps | 354.02 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -25.15 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -25.15 ps | -25.02 ps | -0.125 ps | 2.000 ps | -25.15 ps, Q at 339.73 ps | -25.02 ps, Q at 339.51 ps | 308.71 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.08 ps | 80.08 ps | +0.000 ps | 0.744 ps | 79.58 ps, Q at 382.15 ps | 80.08 ps, Q at 381.22 ps | 346.70 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.07 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.07 ps | -48.57 ps | -0.500 ps | 0.744 ps | -49.07 ps, Q at 429.72 ps | -48.57 ps, Q at 424.56 ps | 390.20 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 118.41 ps | 118.41 ps | +0.000 ps | 5.920 ps | 118.22 ps, Q at 429.28 ps | 118.41 ps, Q at 428.79 ps | 390.24 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -34.18 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -34.18 ps | -33.68 ps | -0.500 ps | 2.000 ps | -33.80 ps, Q at 381.49 ps | -33.68 ps, Q at 381.24 ps | 346.71 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 107.42 ps | 107.42 ps | +0.000 ps | 5.371 ps | 107.25 ps, Q at 388.27 ps | 107.42 ps, Q at 387.87 ps | 352.77 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.93 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.93 ps | -23.43 ps | -0.500 ps | 2.000 ps | -23.55 ps, Q at 339.58 ps | -23.43 ps, Q at 339.35 ps | 308.67 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 81.79 ps | 81.79 ps | +0.000 ps | 0.744 ps | 81.29 ps, Q at 387.53 ps | 81.79 ps, Q at 386.69 ps | 351.71 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.90 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.90 ps | -45.90 ps | +0.000 ps | 0.744 ps | -46.40 ps, Q at 460.52 ps | -45.90 ps, Q at 449.24 ps | 410.41 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 139.89 ps | 139.89 ps | +0.000 ps | 6.995 ps | 139.67 ps, Q at 451.77 ps | 139.89 ps, Q at 450.93 ps | 410.43 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -43.46 ps | none | every run passes | 2.180 ps | none | none | none | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -43.46 ps | -43.59 ps | +0.136 ps | 2.180 ps | -43.73 ps, Q at 386.53 ps | -43.59 ps, Q at 386.30 ps | 351.34 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 123.05 ps | 123.05 ps | +0.000 ps | 6.152 ps | 122.85 ps, Q at 405.43 ps | 123.05 ps, Q at 404.81 ps | 368.19 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -25.88 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -25.88 ps | -25.88 ps | +0.000 ps | 2.000 ps | -26.00 ps, Q at 339.03 ps | -25.88 ps, Q at 338.82 ps | 308.17 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.08 ps | 80.08 ps | +0.000 ps | 0.744 ps | 79.58 ps, Q at 384.81 ps | 80.08 ps, Q at 383.85 ps | 349.16 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -48.10 ps | +0.000 ps | 0.744 ps | -48.60 ps, Q at 444.84 ps | -48.10 ps, Q at 437.23 ps | 399.43 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.37 ps | 130.37 ps | +0.000 ps | 6.519 ps | 130.17 ps, Q at 439.42 ps | 130.37 ps, Q at 438.79 ps | 399.46 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.75 ps | none | every run passes | 2.087 ps | none | none | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.75 ps | -41.75 ps | +0.000 ps | 2.087 ps | -41.88 ps, Q at 384.03 ps | -41.75 ps, Q at 383.82 ps | 349.01 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 115.72 ps | 115.54 ps | +0.181 ps | 5.777 ps | 115.36 ps, Q at 395.13 ps | 115.54 ps, Q at 394.64 ps | 359.05 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -26.61 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -26.61 ps | -26.61 ps | +0.000 ps | 2.000 ps | -26.74 ps, Q at 338.80 ps | -26.61 ps, Q at 338.61 ps | 307.88 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.59 ps | 79.59 ps | +0.000 ps | 0.744 ps | 79.09 ps, Q at 381.19 ps | 79.59 ps, Q at 380.20 ps | 345.84 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.32 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.32 ps | -48.82 ps | -0.500 ps | 0.744 ps | -49.32 ps, Q at 428.75 ps | -48.82 ps, Q at 423.35 ps | 389.73 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 119.87 ps | 119.69 ps | +0.187 ps | 5.984 ps | 119.50 ps, Q at 429.11 ps | 119.69 ps, Q at 428.59 ps | 389.76 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -35.40 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -35.40 ps | -35.40 ps | +0.000 ps | 2.000 ps | -35.53 ps, Q at 380.56 ps | -35.40 ps, Q at 380.32 ps | 345.82 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 107.42 ps | 107.42 ps | +0.000 ps | 5.371 ps | 107.25 ps, Q at 386.98 ps | 107.42 ps, Q at 386.57 ps | 351.58 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.93 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.93 ps | -23.68 ps | -0.250 ps | 2.000 ps | -23.80 ps, Q at 337.85 ps | -23.68 ps, Q at 337.63 ps | 307.06 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.59 ps | 79.59 ps | +0.000 ps | 0.744 ps | 79.09 ps, Q at 379.83 ps | 79.59 ps, Q at 378.86 ps | 344.72 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.32 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.32 ps | -48.82 ps | -0.500 ps | 0.744 ps | -49.32 ps, Q at 426.35 ps | -48.82 ps, Q at 421.23 ps | 387.37 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 116.70 ps | 116.52 ps | +0.182 ps | 5.826 ps | 116.33 ps, Q at 426.49 ps | 116.52 ps, Q at 426.01 ps | 387.40 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -33.20 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -33.20 ps | -32.95 ps | -0.250 ps | 2.000 ps | -33.08 ps, Q at 379.41 ps | -32.95 ps, Q at 379.17 ps | 344.72 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 105.23 ps | 105.06 ps | +0.164 ps | 5.253 ps | 104.90 ps, Q at 385.33 ps | 105.06 ps, Q at 384.93 ps | 349.94 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -22.71 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -22.71 ps | -22.21 ps | -0.500 ps | 2.000 ps | -22.33 ps, Q at 337.41 ps | -22.21 ps, Q at 337.18 ps | 306.71 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.83 ps | 79.83 ps | +0.000 ps | 0.744 ps | 79.33 ps, Q at 385.20 ps | 79.83 ps, Q at 384.35 ps | 349.59 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.41 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.41 ps | -45.41 ps | +0.000 ps | 0.744 ps | -45.91 ps, Q at 458.53 ps | -45.41 ps, Q at 447.57 ps | 408.00 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 140.14 ps | 140.14 ps | +0.000 ps | 7.007 ps | 139.92 ps, Q at 449.34 ps | 140.14 ps, Q at 448.52 ps | 408.02 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -45.41 ps | none | every run passes | 2.278 ps | none | none | none | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -45.41 ps | -45.55 ps | +0.142 ps | 2.278 ps | -45.69 ps, Q at 384.33 ps | -45.55 ps, Q at 384.10 ps | 349.28 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 124.27 ps | 124.27 ps | +0.000 ps | 6.213 ps | 124.07 ps, Q at 402.74 ps | 124.27 ps, Q at 402.14 ps | 365.84 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.32 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.32 ps | -28.32 ps | +0.000 ps | 2.000 ps | -28.45 ps, Q at 336.86 ps | -28.32 ps, Q at 336.66 ps | 306.19 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.35 ps | 79.35 ps | +0.000 ps | 0.744 ps | 78.85 ps, Q at 384.11 ps | 79.35 ps, Q at 383.17 ps | 348.54 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.85 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.85 ps | -47.35 ps | -0.500 ps | 0.744 ps | -47.85 ps, Q at 440.27 ps | -47.35 ps, Q at 433.60 ps | 399.51 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 131.10 ps | 131.10 ps | +0.000 ps | 6.555 ps | 130.90 ps, Q at 439.74 ps | 131.10 ps, Q at 439.11 ps | 399.54 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -43.21 ps | none | every run passes | 2.161 ps | none | none | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -43.21 ps | -43.21 ps | +0.000 ps | 2.161 ps | -43.35 ps, Q at 383.36 ps | -43.21 ps, Q at 383.13 ps | 348.43 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.19 ps | 117.19 ps | +0.000 ps | 5.859 ps | 117.00 ps, Q at 395.24 ps | 117.19 ps, Q at 394.75 ps | 359.18 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.81 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.81 ps | -28.81 ps | +0.000 ps | 2.000 ps | -28.93 ps, Q at 338.21 ps | -28.81 ps, Q at 338.03 ps | 307.34 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.59 ps | 79.59 ps | +0.000 ps | 0.744 ps | 79.09 ps, Q at 381.86 ps | 79.59 ps, Q at 380.92 ps | 346.47 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.83 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.83 ps | -48.83 ps | +0.000 ps | 0.744 ps | -49.33 ps, Q at 436.58 ps | -48.83 ps, Q at 430.16 ps | 391.86 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 121.09 ps | 121.09 ps | +0.000 ps | 6.055 ps | 120.90 ps, Q at 431.28 ps | 121.09 ps, Q at 430.77 ps | 391.89 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -36.38 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -36.38 ps | -36.25 ps | -0.125 ps | 2.000 ps | -36.38 ps, Q at 381.16 ps | -36.25 ps, Q at 380.92 ps | 346.48 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 109.62 ps | 109.62 ps | +0.000 ps | 5.481 ps | 109.45 ps, Q at 389.19 ps | 109.62 ps, Q at 388.77 ps | 353.73 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -25.39 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -25.39 ps | -25.27 ps | -0.125 ps | 2.000 ps | -25.39 ps, Q at 338.50 ps | -25.27 ps, Q at 338.28 ps | 307.70 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.83 ps | 79.83 ps | +0.000 ps | 0.744 ps | 79.33 ps, Q at 380.78 ps | 79.83 ps, Q at 379.85 ps | 345.70 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.83 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.83 ps | -48.83 ps | +0.000 ps | 0.744 ps | -49.33 ps, Q at 434.30 ps | -48.83 ps, Q at 428.26 ps | 390.04 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 118.16 ps | 118.16 ps | +0.000 ps | 5.908 ps | 117.98 ps, Q at 429.16 ps | 118.16 ps, Q at 428.67 ps | 390.08 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -34.18 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -34.18 ps | -33.68 ps | -0.500 ps | 2.000 ps | -33.80 ps, Q at 380.29 ps | -33.68 ps, Q at 380.05 ps | 345.72 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 107.67 ps | 107.50 ps | +0.168 ps | 5.375 ps | 107.33 ps, Q at 388.01 ps | 107.50 ps, Q at 387.60 ps | 352.63 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -24.17 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -24.17 ps | -23.79 ps | -0.375 ps | 2.000 ps | -23.92 ps, Q at 338.60 ps | -23.79 ps, Q at 338.37 ps | 307.68 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 83.98 ps | 83.98 ps | +0.000 ps | 0.744 ps | 83.48 ps, Q at 385.42 ps | 83.98 ps, Q at 384.71 ps | 349.76 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.43 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.43 ps | -44.43 ps | +0.000 ps | 0.744 ps | -44.93 ps, Q at 472.68 ps | -44.43 ps, Q at 459.30 ps | 419.96 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 126.71 ps | 126.71 ps | +0.000 ps | 6.335 ps | 126.51 ps, Q at 462.76 ps | 126.71 ps, Q at 461.90 ps | 419.98 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -33.94 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -33.94 ps | -34.19 ps | +0.250 ps | 2.000 ps | -34.31 ps, Q at 384.67 ps | -34.19 ps, Q at 384.44 ps | 349.51 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 114.75 ps | 114.75 ps | +0.000 ps | 5.737 ps | 114.57 ps, Q at 427.51 ps | 114.75 ps, Q at 426.84 ps | 388.33 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -21.97 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -21.97 ps | -21.97 ps | +0.000 ps | 2.000 ps | -22.10 ps, Q at 348.93 ps | -21.97 ps, Q at 348.71 ps | 317.03 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 85.69 ps | 85.69 ps | +0.000 ps | 0.744 ps | 85.19 ps, Q at 397.49 ps | 85.69 ps, Q at 396.76 ps | 360.78 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.36 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.36 ps | -47.36 ps | +0.000 ps | 0.744 ps | -47.86 ps, Q at 468.21 ps | -47.36 ps, Q at 459.48 ps | 419.08 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 129.15 ps | 129.15 ps | +0.000 ps | 6.457 ps | 128.95 ps, Q at 461.04 ps | 129.15 ps, Q at 460.36 ps | 419.11 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -38.33 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -38.33 ps | -38.46 ps | +0.125 ps | 2.000 ps | -38.58 ps, Q at 396.96 ps | -38.46 ps, Q at 396.75 ps | 360.74 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 118.90 ps | 118.71 ps | +0.186 ps | 5.936 ps | 118.52 ps, Q at 427.91 ps | 118.71 ps, Q at 427.34 ps | 388.77 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.83 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.83 ps | -27.71 ps | -0.125 ps | 2.000 ps | -27.83 ps, Q at 362.79 ps | -27.71 ps, Q at 362.59 ps | 329.80 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 86.91 ps | 86.91 ps | +0.000 ps | 0.744 ps | 86.41 ps, Q at 406.08 ps | 86.91 ps, Q at 405.36 ps | 368.75 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.32 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.32 ps | -49.32 ps | +0.000 ps | 0.744 ps | -49.82 ps, Q at 464.57 ps | -49.32 ps, Q at 458.02 ps | 417.52 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.86 ps | 130.86 ps | +0.000 ps | 6.543 ps | 130.65 ps, Q at 459.41 ps | 130.86 ps, Q at 458.82 ps | 417.56 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -40.53 ps | none | every run passes | 2.020 ps | none | none | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -40.53 ps | -40.40 ps | -0.127 ps | 2.020 ps | -40.53 ps, Q at 405.90 ps | -40.40 ps, Q at 405.65 ps | 368.79 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.07 ps | 122.07 ps | +0.000 ps | 6.104 ps | 121.88 ps, Q at 427.82 ps | 122.07 ps, Q at 427.33 ps | 388.87 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -31.98 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -31.98 ps | -31.61 ps | -0.375 ps | 2.000 ps | -31.73 ps, Q at 373.77 ps | -31.61 ps, Q at 373.56 ps | 339.70 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 87.16 ps | 87.16 ps | +0.000 ps | 0.744 ps | 86.66 ps, Q at 408.03 ps | 87.16 ps, Q at 407.31 ps | 370.59 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.80 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.80 ps | -49.30 ps | -0.500 ps | 0.744 ps | -49.80 ps, Q at 460.01 ps | -49.30 ps, Q at 454.60 ps | 417.21 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 131.59 ps | 131.39 ps | +0.206 ps | 6.569 ps | 131.18 ps, Q at 459.32 ps | 131.39 ps, Q at 458.75 ps | 417.25 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.26 ps | none | every run passes | 2.037 ps | none | none | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.26 ps | -40.74 ps | -0.516 ps | 2.037 ps | -40.87 ps, Q at 407.80 ps | -40.74 ps, Q at 407.55 ps | 370.61 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 123.29 ps | 123.10 ps | +0.193 ps | 6.155 ps | 122.91 ps, Q at 428.28 ps | 123.10 ps, Q at 427.79 ps | 389.11 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.20 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.20 ps | -32.45 ps | -0.750 ps | 2.000 ps | -32.58 ps, Q at 376.34 ps | -32.45 ps, Q at 376.12 ps | 342.12 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 88.13 ps | 88.63 ps | -0.500 ps | 0.744 ps | 88.13 ps, Q at 392.56 ps | 88.63 ps, Q at 391.93 ps | 356.87 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.92 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.92 ps | -44.92 ps | +0.000 ps | 0.744 ps | -45.42 ps, Q at 490.30 ps | -44.92 ps, Q at 475.44 ps | 433.61 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.37 ps | 130.37 ps | +0.000 ps | 6.519 ps | 130.17 ps, Q at 477.91 ps | 130.37 ps, Q at 476.99 ps | 433.64 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -35.16 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -35.16 ps | -35.16 ps | +0.000 ps | 2.000 ps | -35.28 ps, Q at 392.46 ps | -35.16 ps, Q at 392.23 ps | 356.64 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 118.41 ps | 118.41 ps | +0.000 ps | 5.920 ps | 118.22 ps, Q at 442.63 ps | 118.41 ps, Q at 441.88 ps | 402.05 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -22.95 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -22.95 ps | -23.07 ps | +0.125 ps | 2.000 ps | -23.20 ps, Q at 356.75 ps | -23.07 ps, Q at 356.54 ps | 324.14 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.60 ps | 89.60 ps | +0.000 ps | 0.744 ps | 89.10 ps, Q at 405.43 ps | 89.60 ps, Q at 404.77 ps | 368.08 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -47.60 ps | -0.500 ps | 0.744 ps | -48.10 ps, Q at 476.66 ps | -47.60 ps, Q at 468.44 ps | 432.01 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.06 ps | 132.85 ps | +0.208 ps | 6.642 ps | 132.64 ps, Q at 475.86 ps | 132.85 ps, Q at 475.13 ps | 432.04 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -39.55 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -39.55 ps | -39.68 ps | +0.125 ps | 2.000 ps | -39.80 ps, Q at 404.90 ps | -39.68 ps, Q at 404.69 ps | 368.05 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.56 ps | 122.56 ps | +0.000 ps | 6.128 ps | 122.37 ps, Q at 442.24 ps | 122.56 ps, Q at 441.64 ps | 401.74 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -29.05 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -29.05 ps | -29.18 ps | +0.125 ps | 2.000 ps | -29.30 ps, Q at 370.94 ps | -29.18 ps, Q at 370.75 ps | 337.09 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.58 ps | 90.58 ps | +0.000 ps | 0.744 ps | 90.08 ps, Q at 414.12 ps | 90.58 ps, Q at 413.46 ps | 376.10 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.05 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.05 ps | -50.05 ps | +0.000 ps | 0.744 ps | -50.55 ps, Q at 479.20 ps | -50.05 ps, Q at 471.95 ps | 429.57 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.01 ps | 134.80 ps | +0.211 ps | 6.740 ps | 134.59 ps, Q at 473.06 ps | 134.80 ps, Q at 472.45 ps | 429.61 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.24 ps | none | every run passes | 2.099 ps | none | none | none | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.24 ps | -41.97 ps | -0.264 ps | 2.099 ps | -42.10 ps, Q at 413.85 ps | -41.97 ps, Q at 413.61 ps | 376.17 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 126.22 ps | 126.02 ps | +0.197 ps | 6.301 ps | 125.83 ps, Q at 441.51 ps | 126.02 ps, Q at 440.98 ps | 400.93 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.69 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.69 ps | -33.32 ps | -0.375 ps | 2.000 ps | -33.44 ps, Q at 381.76 ps | -33.32 ps, Q at 381.55 ps | 347.03 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.58 ps | 90.58 ps | +0.000 ps | 0.744 ps | 90.08 ps, Q at 416.33 ps | 90.58 ps, Q at 415.67 ps | 377.94 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.54 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.54 ps | -50.04 ps | -0.500 ps | 0.744 ps | -50.54 ps, Q at 473.31 ps | -50.04 ps, Q at 467.46 ps | 428.97 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.50 ps | 135.50 ps | +0.000 ps | 6.775 ps | 135.29 ps, Q at 472.36 ps | 135.50 ps, Q at 471.76 ps | 429.01 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.97 ps | none | every run passes | 2.122 ps | none | none | none | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.97 ps | -42.43 ps | -0.537 ps | 2.122 ps | -42.57 ps, Q at 415.81 ps | -42.43 ps, Q at 415.55 ps | 377.97 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 127.44 ps | 127.24 ps | +0.199 ps | 6.362 ps | 127.04 ps, Q at 441.35 ps | 127.24 ps, Q at 440.83 ps | 400.88 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -34.91 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -34.91 ps | -34.41 ps | -0.500 ps | 2.000 ps | -34.54 ps, Q at 384.59 ps | -34.41 ps, Q at 384.37 ps | 349.44 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.36 ps | 89.36 ps | +0.000 ps | 0.744 ps | 88.86 ps, Q at 394.10 ps | 89.36 ps, Q at 393.45 ps | 357.87 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.17 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.17 ps | -45.17 ps | +0.000 ps | 0.744 ps | -45.67 ps, Q at 490.26 ps | -45.17 ps, Q at 475.42 ps | 435.31 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.13 ps | 130.13 ps | +0.000 ps | 6.506 ps | 129.92 ps, Q at 479.78 ps | 130.13 ps, Q at 478.84 ps | 435.34 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -33.94 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -33.94 ps | -34.06 ps | +0.125 ps | 2.000 ps | -34.19 ps, Q at 393.43 ps | -34.06 ps, Q at 393.19 ps | 357.58 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.68 ps | 117.68 ps | +0.000 ps | 5.884 ps | 117.49 ps, Q at 444.68 ps | 117.68 ps, Q at 443.92 ps | 403.74 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -21.48 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -21.48 ps | -21.61 ps | +0.125 ps | 2.000 ps | -21.73 ps, Q at 357.57 ps | -21.61 ps, Q at 357.34 ps | 325.04 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.84 ps | 89.84 ps | +0.000 ps | 0.744 ps | 89.34 ps, Q at 405.27 ps | 89.84 ps, Q at 404.60 ps | 368.01 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.34 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.34 ps | -47.84 ps | -0.500 ps | 0.744 ps | -48.34 ps, Q at 475.89 ps | -47.84 ps, Q at 467.57 ps | 431.32 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 132.08 ps | 132.08 ps | +0.000 ps | 6.604 ps | 131.87 ps, Q at 474.52 ps | 132.08 ps, Q at 473.80 ps | 431.35 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -38.33 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -38.33 ps | -38.46 ps | +0.125 ps | 2.000 ps | -38.58 ps, Q at 404.74 ps | -38.46 ps, Q at 404.53 ps | 367.94 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 121.34 ps | 121.15 ps | +0.190 ps | 6.057 ps | 120.96 ps, Q at 441.65 ps | 121.15 ps, Q at 441.03 ps | 401.04 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.59 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.59 ps | -27.59 ps | +0.000 ps | 2.000 ps | -27.71 ps, Q at 370.74 ps | -27.59 ps, Q at 370.54 ps | 336.96 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.09 ps | 90.09 ps | +0.000 ps | 0.744 ps | 89.59 ps, Q at 412.98 ps | 90.09 ps, Q at 412.29 ps | 375.02 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.29 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.29 ps | -49.79 ps | -0.500 ps | 0.744 ps | -50.29 ps, Q at 469.77 ps | -49.79 ps, Q at 463.76 ps | 426.96 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.30 ps | 133.30 ps | +0.000 ps | 6.665 ps | 133.09 ps, Q at 469.82 ps | 133.30 ps, Q at 469.21 ps | 427.00 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.26 ps | none | every run passes | 2.044 ps | none | none | none | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.26 ps | -40.87 ps | -0.387 ps | 2.044 ps | -41.00 ps, Q at 412.60 ps | -40.87 ps, Q at 412.35 ps | 375.07 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 124.27 ps | 124.07 ps | +0.194 ps | 6.204 ps | 123.88 ps, Q at 438.44 ps | 124.07 ps, Q at 437.92 ps | 398.32 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -32.23 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -32.23 ps | -31.98 ps | -0.250 ps | 2.000 ps | -32.10 ps, Q at 380.73 ps | -31.98 ps, Q at 380.51 ps | 345.94 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.09 ps | 90.09 ps | +0.000 ps | 0.744 ps | 89.59 ps, Q at 414.65 ps | 90.09 ps, Q at 413.97 ps | 376.57 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.54 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.54 ps | -50.54 ps | +0.000 ps | 0.744 ps | -51.04 ps, Q at 474.25 ps | -50.54 ps, Q at 467.68 ps | 425.86 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.79 ps | 133.58 ps | +0.209 ps | 6.679 ps | 133.37 ps, Q at 469.08 ps | 133.58 ps, Q at 468.48 ps | 425.90 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.99 ps | none | every run passes | 2.067 ps | none | none | none | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.99 ps | -41.34 ps | -0.656 ps | 2.067 ps | -41.47 ps, Q at 414.26 ps | -41.34 ps, Q at 414.01 ps | 376.59 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 125.24 ps | 125.05 ps | +0.196 ps | 6.252 ps | 124.85 ps, Q at 437.73 ps | 125.05 ps, Q at 437.23 ps | 397.77 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.45 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.45 ps | -32.95 ps | -0.500 ps | 2.000 ps | -33.07 ps, Q at 383.04 ps | -32.95 ps, Q at 382.81 ps | 348.08 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 88.13 ps | 88.13 ps | +0.000 ps | 0.744 ps | 87.63 ps, Q at 392.95 ps | 88.13 ps, Q at 392.30 ps | 356.76 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.92 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.92 ps | -44.92 ps | +0.000 ps | 0.744 ps | -45.42 ps, Q at 491.22 ps | -44.92 ps, Q at 476.09 ps | 433.36 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.62 ps | 130.82 ps | -0.204 ps | 6.541 ps | 130.62 ps, Q at 476.79 ps | 130.82 ps, Q at 475.90 ps | 433.39 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -35.40 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -35.40 ps | -35.40 ps | +0.000 ps | 2.000 ps | -35.53 ps, Q at 392.33 ps | -35.40 ps, Q at 392.10 ps | 356.53 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 118.90 ps | 118.71 ps | +0.186 ps | 5.936 ps | 118.52 ps, Q at 442.58 ps | 118.71 ps, Q at 441.84 ps | 401.80 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.19 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.19 ps | -23.32 ps | +0.125 ps | 2.000 ps | -23.44 ps, Q at 356.50 ps | -23.32 ps, Q at 356.28 ps | 324.04 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.36 ps | 89.86 ps | -0.500 ps | 0.744 ps | 89.36 ps, Q at 404.60 ps | 89.86 ps, Q at 403.95 ps | 367.81 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.85 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.85 ps | -47.85 ps | +0.000 ps | 0.744 ps | -48.35 ps, Q at 482.19 ps | -47.85 ps, Q at 472.84 ps | 431.73 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.06 ps | 133.06 ps | +0.000 ps | 6.653 ps | 132.85 ps, Q at 475.25 ps | 133.06 ps, Q at 474.53 ps | 431.76 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -39.79 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -39.79 ps | -39.92 ps | +0.125 ps | 2.000 ps | -40.04 ps, Q at 404.71 ps | -39.92 ps, Q at 404.50 ps | 367.79 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.80 ps | 122.80 ps | +0.000 ps | 6.140 ps | 122.61 ps, Q at 441.85 ps | 122.80 ps, Q at 441.25 ps | 401.46 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -29.30 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -29.30 ps | -29.42 ps | +0.125 ps | 2.000 ps | -29.55 ps, Q at 370.61 ps | -29.42 ps, Q at 370.42 ps | 336.83 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.33 ps | 90.33 ps | +0.000 ps | 0.744 ps | 89.83 ps, Q at 413.83 ps | 90.33 ps, Q at 413.16 ps | 375.73 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.05 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.05 ps | -49.55 ps | -0.500 ps | 0.744 ps | -50.05 ps, Q at 472.38 ps | -49.55 ps, Q at 466.32 ps | 429.37 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.01 ps | 134.80 ps | +0.211 ps | 6.740 ps | 134.59 ps, Q at 472.93 ps | 134.80 ps, Q at 472.31 ps | 429.41 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.24 ps | none | every run passes | 2.105 ps | none | none | none | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.24 ps | -42.10 ps | -0.132 ps | 2.105 ps | -42.24 ps, Q at 413.52 ps | -42.10 ps, Q at 413.27 ps | 375.80 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 126.22 ps | 126.22 ps | +0.000 ps | 6.311 ps | 126.02 ps, Q at 441.10 ps | 126.22 ps, Q at 440.58 ps | 400.74 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.94 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.94 ps | -33.56 ps | -0.375 ps | 2.000 ps | -33.69 ps, Q at 381.44 ps | -33.56 ps, Q at 381.22 ps | 346.67 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.58 ps | 90.58 ps | +0.000 ps | 0.744 ps | 90.08 ps, Q at 415.69 ps | 90.58 ps, Q at 415.03 ps | 377.55 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.54 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.54 ps | -50.04 ps | -0.500 ps | 0.744 ps | -50.54 ps, Q at 473.82 ps | -50.04 ps, Q at 467.83 ps | 428.82 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.50 ps | 135.50 ps | +0.000 ps | 6.775 ps | 135.29 ps, Q at 472.21 ps | 135.50 ps, Q at 471.62 ps | 428.87 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -43.21 ps | none | every run passes | 2.127 ps | none | none | none | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -43.21 ps | -42.54 ps | -0.675 ps | 2.127 ps | -42.67 ps, Q at 415.44 ps | -42.54 ps, Q at 415.19 ps | 377.58 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 127.44 ps | 127.44 ps | +0.000 ps | 6.372 ps | 127.24 ps, Q at 440.95 ps | 127.44 ps, Q at 440.43 ps | 400.74 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -35.16 ps | none | every run passes | 2.000 ps | none | none | none | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -35.16 ps | -34.53 ps | -0.625 ps | 2.000 ps | -34.66 ps, Q at 384.06 ps | -34.53 ps, Q at 383.84 ps | 349.06 ps | pass |
