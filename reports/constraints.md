# Constraint check

Written by `mostrain constraints` in the build at commit 33f402d. The setup and the hold of each flip-flop's data pin are read from every written library. The rising data pin's tables are read at their middle entry, and each is compared with a sweep of the separation from 5 ps below the table value to 5 ps above it, 0.5 ps apart. The falling data pin's tables are read at their middle entry and at the first entry of both axes, and each is compared with a bisection of the separation from -2 to 2 ns in 14 halvings. Every run sets the stored level with edges and makes its events as the setting ends, in a session of its own. A setup moves Q to the level that D takes. It passes where Q crosses its output threshold within 1.1 times the settled delay, that of a run whose data pin leads by 2 ns, and ends within 10 % of the swing from the new rail. A hold is run from both stored levels. From the level that D leaves, a run passes where Q never moves more than 10 % of the swing. From the other level the clock must capture the level that D leaves, and a run passes as a setup's does, against the settled delay of a run whose data pin follows by 2 ns. Q's times run from the clock's crossing of its input threshold.

Each row is one stored level of an item. Its answer is its smallest passing separation above its largest failing one, and its difference is the table value less that answer. The item's answer is the largest of its rows'. A swept stored level whose runs all pass lies below the sweep and adds nothing, and a bisected one fails the item. A swept table value must lie within 0.744 ps of the item's answer, the sweep's spacing and the bisection's last interval. A bisected one must lie within the arc bound of the item's answer. The verdict is the item's. Every run is in build/constraints/LIB/HOOK.json.

| library | hook | corner | cell | item | CLK and D slews | Q stored | table | answer | difference | bound | last failing run | first passing run | settled delay | verdict |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---|---|---:|---|
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 76.17 ps | 76.17 ps | +0.000 ps | 0.744 ps | 75.67 ps, Q at 377.59 ps | 76.17 ps, Q at 376.60 ps | 342.46 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.92 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.92 ps | -44.92 ps | +0.000 ps | 0.744 ps | -45.42 ps, Q at 443.94 ps | -44.92 ps, Q at 433.73 ps | 395.16 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.74 ps | 135.74 ps | +0.000 ps | 6.787 ps | 135.50 ps, Q at 434.77 ps | 135.74 ps, Q at 433.88 ps | 395.18 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -44.19 ps | -119.87 ps | +75.684 ps | 2.209 ps | -120.12 ps, Q at 886.75 ps | -119.87 ps, Q stays high | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -44.19 ps | -44.19 ps | +0.000 ps | 2.209 ps | -44.43 ps, Q at 376.69 ps | -44.19 ps, Q at 376.30 ps | 342.15 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 119.87 ps | 119.63 ps | +0.244 ps | 5.981 ps | 119.38 ps, Q at 388.83 ps | 119.63 ps, Q at 388.08 ps | 352.90 ps | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -26.86 ps | -102.05 ps | +75.195 ps | 2.000 ps | -102.29 ps, Q at 872.08 ps | -102.05 ps, Q stays high | none | pass |
| hd | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -26.86 ps | -26.86 ps | +0.000 ps | 2.000 ps | -27.10 ps, Q at 329.33 ps | -26.86 ps, Q at 328.95 ps | 299.06 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 76.42 ps | 76.42 ps | +0.000 ps | 0.744 ps | 75.92 ps, Q at 376.69 ps | 76.42 ps, Q at 375.63 ps | 341.80 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.12 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.12 ps | -47.12 ps | +0.000 ps | 0.744 ps | -47.62 ps, Q at 433.15 ps | -47.12 ps, Q at 425.90 ps | 387.66 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 126.95 ps | 126.95 ps | +0.000 ps | 6.348 ps | 126.71 ps, Q at 426.53 ps | 126.95 ps, Q at 425.80 ps | 387.68 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.50 ps | -111.08 ps | +69.580 ps | 2.075 ps | -111.33 ps, Q at 697.01 ps | -111.08 ps, Q stays high | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.50 ps | -41.50 ps | +0.000 ps | 2.075 ps | -41.75 ps, Q at 375.88 ps | -41.50 ps, Q at 375.46 ps | 341.68 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 113.04 ps | 112.79 ps | +0.244 ps | 5.640 ps | 112.55 ps, Q at 382.46 ps | 112.79 ps, Q at 381.82 ps | 347.26 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.10 ps | -95.70 ps | +68.604 ps | 2.000 ps | -95.95 ps, Q at 694.20 ps | -95.70 ps, Q stays high | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.10 ps | -27.10 ps | +0.000 ps | 2.000 ps | -27.34 ps, Q at 330.91 ps | -27.10 ps, Q at 330.53 ps | 300.58 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 76.90 ps | 76.90 ps | +0.000 ps | 0.744 ps | 76.40 ps, Q at 374.70 ps | 76.90 ps, Q at 373.65 ps | 340.02 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -48.10 ps | +0.000 ps | 0.744 ps | -48.60 ps, Q at 424.95 ps | -48.10 ps, Q at 418.84 ps | 380.93 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 117.19 ps | 117.19 ps | +0.001 ps | 5.859 ps | 116.94 ps, Q at 419.14 ps | 117.19 ps, Q at 418.48 ps | 380.95 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -34.67 ps | -102.05 ps | +67.383 ps | 2.000 ps | -102.29 ps, Q at 756.43 ps | -102.05 ps, Q stays high | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -34.67 ps | -34.67 ps | +0.000 ps | 2.000 ps | -34.91 ps, Q at 374.41 ps | -34.67 ps, Q at 373.94 ps | 340.01 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 105.47 ps | 105.47 ps | +0.000 ps | 5.273 ps | 105.22 ps, Q at 377.35 ps | 105.47 ps, Q at 376.76 ps | 342.74 ps | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.68 ps | -89.60 ps | +65.918 ps | 2.000 ps | -89.84 ps, Q at 636.09 ps | -89.60 ps, Q stays high | none | pass |
| hd | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.68 ps | -23.44 ps | -0.244 ps | 2.000 ps | -23.68 ps, Q at 331.44 ps | -23.44 ps, Q at 331.00 ps | 301.24 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 77.15 ps | 77.15 ps | +0.000 ps | 0.744 ps | 76.65 ps, Q at 373.70 ps | 77.15 ps, Q at 372.68 ps | 339.32 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -47.60 ps | -0.500 ps | 0.744 ps | -48.10 ps, Q at 417.86 ps | -47.60 ps, Q at 412.98 ps | 379.35 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 114.26 ps | 114.26 ps | +0.000 ps | 5.713 ps | 114.01 ps, Q at 417.49 ps | 114.26 ps, Q at 416.85 ps | 379.39 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -32.47 ps | -99.61 ps | +67.139 ps | 2.000 ps | -99.85 ps, Q at 644.11 ps | -99.61 ps, Q stays high | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -32.47 ps | -31.98 ps | -0.488 ps | 2.000 ps | -32.23 ps, Q at 373.39 ps | -31.98 ps, Q at 372.91 ps | 339.32 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 103.52 ps | 103.52 ps | +0.000 ps | 5.176 ps | 103.27 ps, Q at 376.19 ps | 103.52 ps, Q at 375.61 ps | 341.89 ps | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -22.46 ps | -88.13 ps | +65.674 ps | 2.000 ps | -88.38 ps, Q at 565.21 ps | -88.13 ps, Q stays high | none | pass |
| hd | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -22.46 ps | -21.97 ps | -0.488 ps | 2.000 ps | -22.22 ps, Q at 331.60 ps | -21.97 ps, Q at 331.14 ps | 301.28 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.32 ps | 80.32 ps | +0.000 ps | 0.744 ps | 79.82 ps, Q at 386.48 ps | 80.32 ps, Q at 385.64 ps | 350.65 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.41 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.41 ps | -45.41 ps | +0.000 ps | 0.744 ps | -45.91 ps, Q at 457.37 ps | -45.41 ps, Q at 446.81 ps | 408.90 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 140.38 ps | 140.38 ps | +0.000 ps | 7.019 ps | 140.14 ps, Q at 450.14 ps | 140.38 ps, Q at 449.22 ps | 408.92 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -45.17 ps | -124.51 ps | +79.346 ps | 2.258 ps | -124.76 ps, Q at 1083.90 ps | -124.51 ps, Q stays high | none | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -45.17 ps | -45.17 ps | +0.000 ps | 2.258 ps | -45.41 ps, Q at 385.41 ps | -45.17 ps, Q at 385.01 ps | 350.33 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 124.27 ps | 124.27 ps | +0.000 ps | 6.213 ps | 124.02 ps, Q at 403.81 ps | 124.27 ps, Q at 403.05 ps | 366.73 ps | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.83 ps | -106.93 ps | +79.102 ps | 2.000 ps | -107.18 ps, Q at 854.13 ps | -106.93 ps, Q stays high | none | pass |
| hd | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.83 ps | -27.83 ps | +0.000 ps | 2.000 ps | -28.08 ps, Q at 338.03 ps | -27.83 ps, Q at 337.65 ps | 307.22 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.83 ps | 79.83 ps | +0.000 ps | 0.744 ps | 79.33 ps, Q at 385.21 ps | 79.83 ps, Q at 384.29 ps | 349.59 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.85 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.85 ps | -47.85 ps | +0.000 ps | 0.744 ps | -48.35 ps, Q at 447.34 ps | -47.85 ps, Q at 439.50 ps | 400.19 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 131.35 ps | 131.35 ps | +0.000 ps | 6.567 ps | 131.10 ps, Q at 440.56 ps | 131.35 ps, Q at 439.80 ps | 400.22 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.97 ps | -115.48 ps | +72.510 ps | 2.148 ps | -115.72 ps, Q at 752.13 ps | -115.48 ps, Q stays high | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.97 ps | -42.97 ps | +0.000 ps | 2.148 ps | -43.21 ps, Q at 384.54 ps | -42.97 ps, Q at 384.13 ps | 349.48 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.19 ps | 117.19 ps | +0.001 ps | 5.859 ps | 116.94 ps, Q at 396.19 ps | 117.19 ps, Q at 395.54 ps | 359.84 ps | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.32 ps | -100.34 ps | +72.021 ps | 2.000 ps | -100.59 ps, Q at 664.14 ps | -100.34 ps, Q stays high | none | pass |
| hd | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.32 ps | -28.32 ps | +0.000 ps | 2.000 ps | -28.56 ps, Q at 339.34 ps | -28.32 ps, Q at 338.98 ps | 308.37 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.08 ps | 80.08 ps | +0.000 ps | 0.744 ps | 79.58 ps, Q at 382.82 ps | 80.08 ps, Q at 381.89 ps | 347.49 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.07 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.07 ps | -48.57 ps | -0.500 ps | 0.744 ps | -49.07 ps, Q at 431.92 ps | -48.57 ps, Q at 426.44 ps | 392.17 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 121.34 ps | 121.34 ps | +0.000 ps | 6.067 ps | 121.09 ps, Q at 431.74 ps | 121.34 ps, Q at 431.07 ps | 392.21 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -36.38 ps | -106.20 ps | +69.824 ps | 2.000 ps | -106.45 ps, Q at 732.25 ps | -106.20 ps, Q stays high | none | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -36.38 ps | -36.13 ps | -0.244 ps | 2.000 ps | -36.38 ps, Q at 382.40 ps | -36.13 ps, Q at 381.93 ps | 347.49 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 109.62 ps | 109.62 ps | +0.000 ps | 5.481 ps | 109.38 ps, Q at 389.67 ps | 109.62 ps, Q at 389.08 ps | 354.02 ps | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -25.15 ps | -93.75 ps | +68.604 ps | 2.000 ps | -93.99 ps, Q at 643.45 ps | -93.75 ps, Q stays high | none | pass |
| hd | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -25.15 ps | -24.90 ps | -0.244 ps | 2.000 ps | -25.15 ps, Q at 339.73 ps | -24.90 ps, Q at 339.30 ps | 308.71 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.08 ps | 80.08 ps | +0.000 ps | 0.744 ps | 79.58 ps, Q at 382.15 ps | 80.08 ps, Q at 381.22 ps | 346.70 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.07 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.07 ps | -48.57 ps | -0.500 ps | 0.744 ps | -49.07 ps, Q at 429.72 ps | -48.57 ps, Q at 424.56 ps | 390.20 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 118.41 ps | 118.41 ps | +0.000 ps | 5.920 ps | 118.16 ps, Q at 429.43 ps | 118.41 ps, Q at 428.78 ps | 390.24 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -34.18 ps | -103.76 ps | +69.580 ps | 2.000 ps | -104.00 ps, Q at 618.58 ps | -103.76 ps, Q stays high | none | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -34.18 ps | -33.69 ps | -0.488 ps | 2.000 ps | -33.94 ps, Q at 381.74 ps | -33.69 ps, Q at 381.27 ps | 346.71 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 107.42 ps | 107.42 ps | +0.000 ps | 5.371 ps | 107.18 ps, Q at 388.46 ps | 107.42 ps, Q at 387.87 ps | 352.77 ps | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.93 ps | -92.04 ps | +68.115 ps | 2.000 ps | -92.29 ps, Q at 611.66 ps | -92.04 ps, Q stays high | none | pass |
| hd | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.93 ps | -23.44 ps | -0.488 ps | 2.000 ps | -23.68 ps, Q at 339.82 ps | -23.44 ps, Q at 339.37 ps | 308.67 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 81.79 ps | 81.79 ps | +0.000 ps | 0.744 ps | 81.29 ps, Q at 387.53 ps | 81.79 ps, Q at 386.69 ps | 351.71 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.90 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.90 ps | -45.90 ps | +0.000 ps | 0.744 ps | -46.40 ps, Q at 460.52 ps | -45.90 ps, Q at 449.24 ps | 410.41 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 139.89 ps | 139.89 ps | +0.000 ps | 6.995 ps | 139.65 ps, Q at 451.87 ps | 139.89 ps, Q at 450.93 ps | 410.43 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -43.46 ps | -124.27 ps | +80.811 ps | 2.173 ps | -124.51 ps, Q at 1070.88 ps | -124.27 ps, Q stays high | none | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -43.46 ps | -43.46 ps | +0.000 ps | 2.173 ps | -43.70 ps, Q at 386.48 ps | -43.46 ps, Q at 386.07 ps | 351.34 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 123.05 ps | 123.05 ps | +0.000 ps | 6.152 ps | 122.80 ps, Q at 405.60 ps | 123.05 ps, Q at 404.81 ps | 368.19 ps | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -25.88 ps | -106.20 ps | +80.322 ps | 2.000 ps | -106.45 ps, Q at 870.03 ps | -106.20 ps, Q stays high | none | pass |
| hd | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -25.88 ps | -25.88 ps | +0.000 ps | 2.000 ps | -26.12 ps, Q at 339.22 ps | -25.88 ps, Q at 338.82 ps | 308.17 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 80.08 ps | 80.08 ps | +0.000 ps | 0.744 ps | 79.58 ps, Q at 384.81 ps | 80.08 ps, Q at 383.85 ps | 349.16 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -48.10 ps | +0.000 ps | 0.744 ps | -48.60 ps, Q at 444.84 ps | -48.10 ps, Q at 437.23 ps | 399.43 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.37 ps | 130.37 ps | +0.000 ps | 6.519 ps | 130.13 ps, Q at 439.55 ps | 130.37 ps, Q at 438.79 ps | 399.46 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.75 ps | -114.50 ps | +72.754 ps | 2.087 ps | -114.75 ps, Q at 780.66 ps | -114.50 ps, Q stays high | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.75 ps | -41.75 ps | +0.000 ps | 2.087 ps | -41.99 ps, Q at 384.22 ps | -41.75 ps, Q at 383.82 ps | 349.01 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 115.72 ps | 115.48 ps | +0.244 ps | 5.774 ps | 115.23 ps, Q at 395.49 ps | 115.48 ps, Q at 394.81 ps | 359.05 ps | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -26.61 ps | -98.88 ps | +72.266 ps | 2.000 ps | -99.12 ps, Q at 687.86 ps | -98.88 ps, Q stays high | none | pass |
| hd | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -26.61 ps | -26.61 ps | +0.000 ps | 2.000 ps | -26.86 ps, Q at 338.99 ps | -26.61 ps, Q at 338.61 ps | 307.88 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.59 ps | 79.59 ps | +0.000 ps | 0.744 ps | 79.09 ps, Q at 381.19 ps | 79.59 ps, Q at 380.20 ps | 345.84 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.32 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.32 ps | -48.82 ps | -0.500 ps | 0.744 ps | -49.32 ps, Q at 428.75 ps | -48.82 ps, Q at 423.35 ps | 389.73 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 119.87 ps | 119.87 ps | +0.000 ps | 5.994 ps | 119.63 ps, Q at 428.75 ps | 119.87 ps, Q at 428.09 ps | 389.76 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -35.40 ps | -104.74 ps | +69.336 ps | 2.000 ps | -104.98 ps, Q at 648.39 ps | -104.74 ps, Q stays high | none | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -35.40 ps | -35.40 ps | +0.000 ps | 2.000 ps | -35.64 ps, Q at 380.79 ps | -35.40 ps, Q at 380.32 ps | 345.82 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 107.42 ps | 107.42 ps | +0.000 ps | 5.371 ps | 107.18 ps, Q at 387.18 ps | 107.42 ps, Q at 386.57 ps | 351.58 ps | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.93 ps | -91.80 ps | +67.871 ps | 2.000 ps | -92.04 ps, Q at 603.67 ps | -91.80 ps, Q stays high | none | pass |
| hd | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.93 ps | -23.68 ps | -0.244 ps | 2.000 ps | -23.93 ps, Q at 338.08 ps | -23.68 ps, Q at 337.64 ps | 307.06 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.59 ps | 79.59 ps | +0.000 ps | 0.744 ps | 79.09 ps, Q at 379.83 ps | 79.59 ps, Q at 378.86 ps | 344.72 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.32 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.32 ps | -48.82 ps | -0.500 ps | 0.744 ps | -49.32 ps, Q at 426.35 ps | -48.82 ps, Q at 421.23 ps | 387.37 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 116.70 ps | 116.70 ps | +0.000 ps | 5.835 ps | 116.46 ps, Q at 426.17 ps | 116.70 ps, Q at 425.53 ps | 387.40 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -33.20 ps | -101.81 ps | +68.604 ps | 2.000 ps | -102.05 ps, Q at 697.47 ps | -101.81 ps, Q stays high | none | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -33.20 ps | -32.96 ps | -0.244 ps | 2.000 ps | -33.20 ps, Q at 379.66 ps | -32.96 ps, Q at 379.18 ps | 344.72 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 105.23 ps | 105.22 ps | +0.000 ps | 5.261 ps | 104.98 ps, Q at 385.12 ps | 105.22 ps, Q at 384.53 ps | 349.94 ps | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -22.71 ps | -89.84 ps | +67.139 ps | 2.000 ps | -90.09 ps, Q at 604.94 ps | -89.84 ps, Q stays high | none | pass |
| hd | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -22.71 ps | -22.22 ps | -0.488 ps | 2.000 ps | -22.46 ps, Q at 337.66 ps | -22.22 ps, Q at 337.21 ps | 306.71 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.83 ps | 79.83 ps | +0.000 ps | 0.744 ps | 79.33 ps, Q at 385.20 ps | 79.83 ps, Q at 384.35 ps | 349.59 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.41 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.41 ps | -45.41 ps | +0.000 ps | 0.744 ps | -45.91 ps, Q at 458.53 ps | -45.41 ps, Q at 447.57 ps | 408.00 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 140.14 ps | 140.14 ps | +0.000 ps | 7.007 ps | 139.89 ps, Q at 449.44 ps | 140.14 ps, Q at 448.52 ps | 408.02 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -45.41 ps | -124.51 ps | +79.102 ps | 2.271 ps | -124.76 ps, Q at 886.46 ps | -124.51 ps, Q stays high | none | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -45.41 ps | -45.41 ps | +0.000 ps | 2.271 ps | -45.65 ps, Q at 384.27 ps | -45.41 ps, Q at 383.88 ps | 349.28 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 124.27 ps | 124.27 ps | +0.000 ps | 6.213 ps | 124.02 ps, Q at 402.90 ps | 124.27 ps, Q at 402.14 ps | 365.84 ps | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.32 ps | -106.93 ps | +78.613 ps | 2.000 ps | -107.18 ps, Q at 853.59 ps | -106.93 ps, Q stays high | none | pass |
| hd | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.32 ps | -28.32 ps | +0.000 ps | 2.000 ps | -28.56 ps, Q at 337.04 ps | -28.32 ps, Q at 336.66 ps | 306.19 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.35 ps | 79.35 ps | +0.000 ps | 0.744 ps | 78.85 ps, Q at 384.11 ps | 79.35 ps, Q at 383.17 ps | 348.54 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.85 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.85 ps | -47.35 ps | -0.500 ps | 0.744 ps | -47.85 ps, Q at 440.27 ps | -47.35 ps, Q at 433.60 ps | 399.51 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 131.10 ps | 131.10 ps | +0.000 ps | 6.555 ps | 130.86 ps, Q at 439.87 ps | 131.10 ps, Q at 439.11 ps | 399.54 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -43.21 ps | -115.23 ps | +72.021 ps | 2.161 ps | -115.48 ps, Q at 787.15 ps | -115.23 ps, Q stays high | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -43.21 ps | -43.21 ps | +0.000 ps | 2.161 ps | -43.46 ps, Q at 383.54 ps | -43.21 ps, Q at 383.13 ps | 348.43 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.19 ps | 117.19 ps | +0.001 ps | 5.859 ps | 116.94 ps, Q at 395.40 ps | 117.19 ps, Q at 394.75 ps | 359.18 ps | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -28.81 ps | -100.34 ps | +71.533 ps | 2.000 ps | -100.59 ps, Q at 663.98 ps | -100.34 ps, Q stays high | none | pass |
| hd | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -28.81 ps | -28.81 ps | +0.000 ps | 2.000 ps | -29.05 ps, Q at 338.40 ps | -28.81 ps, Q at 338.03 ps | 307.34 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.59 ps | 79.59 ps | +0.000 ps | 0.744 ps | 79.09 ps, Q at 381.86 ps | 79.59 ps, Q at 380.92 ps | 346.47 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.83 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.83 ps | -48.83 ps | +0.000 ps | 0.744 ps | -49.33 ps, Q at 436.58 ps | -48.83 ps, Q at 430.16 ps | 391.86 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 121.09 ps | 121.09 ps | +0.000 ps | 6.055 ps | 120.85 ps, Q at 431.44 ps | 121.09 ps, Q at 430.77 ps | 391.89 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -36.38 ps | -106.20 ps | +69.824 ps | 2.000 ps | -106.45 ps, Q at 641.93 ps | -106.20 ps, Q stays high | none | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -36.38 ps | -36.13 ps | -0.244 ps | 2.000 ps | -36.38 ps, Q at 381.16 ps | -36.13 ps, Q at 380.69 ps | 346.48 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 109.62 ps | 109.62 ps | +0.000 ps | 5.481 ps | 109.38 ps, Q at 389.37 ps | 109.62 ps, Q at 388.77 ps | 353.73 ps | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -25.39 ps | -93.75 ps | +68.359 ps | 2.000 ps | -93.99 ps, Q at 861.72 ps | -93.75 ps, Q stays high | none | pass |
| hd | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -25.39 ps | -25.15 ps | -0.244 ps | 2.000 ps | -25.39 ps, Q at 338.50 ps | -25.15 ps, Q at 338.08 ps | 307.70 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 79.83 ps | 79.83 ps | +0.000 ps | 0.744 ps | 79.33 ps, Q at 380.78 ps | 79.83 ps, Q at 379.85 ps | 345.70 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.83 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.83 ps | -48.83 ps | +0.000 ps | 0.744 ps | -49.33 ps, Q at 434.30 ps | -48.83 ps, Q at 428.26 ps | 390.04 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 118.16 ps | 118.16 ps | +0.000 ps | 5.908 ps | 117.92 ps, Q at 429.32 ps | 118.16 ps, Q at 428.67 ps | 390.08 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -34.18 ps | -103.52 ps | +69.336 ps | 2.000 ps | -103.76 ps, Q at 651.41 ps | -103.52 ps, Q stays high | none | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -34.18 ps | -33.69 ps | -0.488 ps | 2.000 ps | -33.94 ps, Q at 380.55 ps | -33.69 ps, Q at 380.07 ps | 345.72 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 107.67 ps | 107.42 ps | +0.244 ps | 5.371 ps | 107.18 ps, Q at 388.38 ps | 107.42 ps, Q at 387.78 ps | 352.63 ps | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -24.17 ps | -92.04 ps | +67.871 ps | 2.000 ps | -92.29 ps, Q at 825.70 ps | -92.04 ps, Q stays high | none | pass |
| hd | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -24.17 ps | -23.68 ps | -0.488 ps | 2.000 ps | -23.93 ps, Q at 338.61 ps | -23.68 ps, Q at 338.17 ps | 307.68 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 83.98 ps | 83.98 ps | +0.000 ps | 0.744 ps | 83.48 ps, Q at 385.42 ps | 83.98 ps, Q at 384.71 ps | 349.76 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.43 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.43 ps | -44.43 ps | +0.000 ps | 0.744 ps | -44.93 ps, Q at 472.68 ps | -44.43 ps, Q at 459.30 ps | 419.96 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 126.71 ps | 126.71 ps | +0.000 ps | 6.335 ps | 126.46 ps, Q at 462.97 ps | 126.71 ps, Q at 461.90 ps | 419.98 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -33.94 ps | -112.30 ps | +78.369 ps | 2.000 ps | -112.55 ps, Q at 911.08 ps | -112.30 ps, Q stays high | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -33.94 ps | -34.18 ps | +0.244 ps | 2.000 ps | -34.42 ps, Q at 384.88 ps | -34.18 ps, Q at 384.43 ps | 349.51 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 114.75 ps | 114.75 ps | +0.000 ps | 5.737 ps | 114.50 ps, Q at 427.76 ps | 114.75 ps, Q at 426.84 ps | 388.33 ps | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -21.97 ps | -99.61 ps | +77.637 ps | 2.000 ps | -99.85 ps, Q at 838.95 ps | -99.61 ps, Q stays high | none | pass |
| hdll | nominal | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -21.97 ps | -21.97 ps | +0.000 ps | 2.000 ps | -22.22 ps, Q at 349.14 ps | -21.97 ps, Q at 348.71 ps | 317.03 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 85.69 ps | 85.69 ps | +0.000 ps | 0.744 ps | 85.19 ps, Q at 397.49 ps | 85.69 ps, Q at 396.76 ps | 360.78 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.36 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.36 ps | -47.36 ps | +0.000 ps | 0.744 ps | -47.86 ps, Q at 468.21 ps | -47.36 ps, Q at 459.48 ps | 419.08 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 129.15 ps | 129.15 ps | +0.000 ps | 6.458 ps | 128.91 ps, Q at 461.18 ps | 129.15 ps, Q at 460.36 ps | 419.11 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -38.33 ps | -113.04 ps | +74.707 ps | 2.000 ps | -113.28 ps, Q at 1017.34 ps | -113.04 ps, Q stays high | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -38.33 ps | -38.33 ps | +0.000 ps | 2.000 ps | -38.57 ps, Q at 396.95 ps | -38.33 ps, Q at 396.53 ps | 360.74 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 118.90 ps | 118.65 ps | +0.244 ps | 5.933 ps | 118.41 ps, Q at 428.27 ps | 118.65 ps, Q at 427.52 ps | 388.77 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.83 ps | -102.05 ps | +74.219 ps | 2.000 ps | -102.29 ps, Q at 807.75 ps | -102.05 ps, Q stays high | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.83 ps | -27.59 ps | -0.244 ps | 2.000 ps | -27.83 ps, Q at 362.79 ps | -27.59 ps, Q at 362.41 ps | 329.80 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 86.91 ps | 86.91 ps | +0.000 ps | 0.744 ps | 86.41 ps, Q at 406.08 ps | 86.91 ps, Q at 405.36 ps | 368.75 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.32 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.32 ps | -49.32 ps | +0.000 ps | 0.744 ps | -49.82 ps, Q at 464.57 ps | -49.32 ps, Q at 458.02 ps | 417.52 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.86 ps | 130.86 ps | +0.000 ps | 6.543 ps | 130.62 ps, Q at 459.52 ps | 130.86 ps, Q at 458.82 ps | 417.56 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -40.53 ps | -114.26 ps | +73.731 ps | 2.014 ps | -114.50 ps, Q at 901.15 ps | -114.26 ps, Q stays high | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -40.53 ps | -40.28 ps | -0.244 ps | 2.014 ps | -40.53 ps, Q at 405.90 ps | -40.28 ps, Q at 405.43 ps | 368.79 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.07 ps | 122.07 ps | +0.000 ps | 6.104 ps | 121.83 ps, Q at 427.96 ps | 122.07 ps, Q at 427.33 ps | 388.87 ps | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -31.98 ps | -104.98 ps | +72.998 ps | 2.000 ps | -105.22 ps, Q at 680.62 ps | -104.98 ps, Q stays high | none | pass |
| hdll | nominal | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -31.98 ps | -31.49 ps | -0.488 ps | 2.000 ps | -31.74 ps, Q at 373.79 ps | -31.49 ps, Q at 373.37 ps | 339.70 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 87.16 ps | 87.16 ps | +0.000 ps | 0.744 ps | 86.66 ps, Q at 408.03 ps | 87.16 ps, Q at 407.31 ps | 370.59 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -49.80 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -49.80 ps | -49.30 ps | -0.500 ps | 0.744 ps | -49.80 ps, Q at 460.01 ps | -49.30 ps, Q at 454.60 ps | 417.21 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 131.59 ps | 131.35 ps | +0.244 ps | 6.567 ps | 131.10 ps, Q at 459.54 ps | 131.35 ps, Q at 458.86 ps | 417.25 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.26 ps | -114.99 ps | +73.730 ps | 2.039 ps | -115.23 ps, Q at 768.51 ps | -114.99 ps, Q stays high | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.26 ps | -40.77 ps | -0.488 ps | 2.039 ps | -41.02 ps, Q at 408.08 ps | -40.77 ps, Q at 407.60 ps | 370.61 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 123.29 ps | 123.05 ps | +0.244 ps | 6.152 ps | 122.80 ps, Q at 428.54 ps | 123.05 ps, Q at 427.92 ps | 389.11 ps | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.20 ps | -105.96 ps | +72.754 ps | 2.000 ps | -106.20 ps, Q at 981.49 ps | -105.96 ps, Q stays high | none | pass |
| hdll | nominal | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.20 ps | -32.47 ps | -0.732 ps | 2.000 ps | -32.71 ps, Q at 376.58 ps | -32.47 ps, Q at 376.15 ps | 342.12 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 88.13 ps | 88.63 ps | -0.500 ps | 0.744 ps | 88.13 ps, Q at 392.56 ps | 88.63 ps, Q at 391.93 ps | 356.87 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.92 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.92 ps | -44.92 ps | +0.000 ps | 0.744 ps | -45.42 ps, Q at 490.30 ps | -44.92 ps, Q at 475.44 ps | 433.61 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.37 ps | 130.37 ps | +0.000 ps | 6.519 ps | 130.13 ps, Q at 478.09 ps | 130.37 ps, Q at 476.99 ps | 433.64 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -35.16 ps | -115.97 ps | +80.811 ps | 2.000 ps | -116.21 ps, Q at 1059.21 ps | -115.97 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -35.16 ps | -35.16 ps | +0.000 ps | 2.000 ps | -35.40 ps, Q at 392.68 ps | -35.16 ps, Q at 392.23 ps | 356.64 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 118.41 ps | 118.41 ps | +0.000 ps | 5.920 ps | 118.16 ps, Q at 442.87 ps | 118.41 ps, Q at 441.88 ps | 402.05 ps | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -22.95 ps | -103.52 ps | +80.566 ps | 2.000 ps | -103.76 ps, Q at 892.68 ps | -103.52 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -22.95 ps | -22.95 ps | +0.000 ps | 2.000 ps | -23.19 ps, Q at 356.74 ps | -22.95 ps, Q at 356.32 ps | 324.14 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.60 ps | 89.60 ps | +0.000 ps | 0.744 ps | 89.10 ps, Q at 405.43 ps | 89.60 ps, Q at 404.77 ps | 368.08 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.10 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.10 ps | -47.60 ps | -0.500 ps | 0.744 ps | -48.10 ps, Q at 476.66 ps | -47.60 ps, Q at 468.44 ps | 432.01 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.06 ps | 133.06 ps | +0.000 ps | 6.653 ps | 132.81 ps, Q at 475.25 ps | 133.06 ps, Q at 474.42 ps | 432.04 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -39.55 ps | -117.19 ps | +77.637 ps | 2.000 ps | -117.43 ps, Q at 829.56 ps | -117.19 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -39.55 ps | -39.55 ps | +0.000 ps | 2.000 ps | -39.79 ps, Q at 404.89 ps | -39.55 ps, Q at 404.48 ps | 368.05 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.56 ps | 122.56 ps | +0.000 ps | 6.128 ps | 122.31 ps, Q at 442.41 ps | 122.56 ps, Q at 441.64 ps | 401.74 ps | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -29.05 ps | -106.20 ps | +77.148 ps | 2.000 ps | -106.45 ps, Q at 839.14 ps | -106.20 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -29.05 ps | -29.05 ps | +0.000 ps | 2.000 ps | -29.30 ps, Q at 370.93 ps | -29.05 ps, Q at 370.56 ps | 337.09 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.58 ps | 90.58 ps | +0.000 ps | 0.744 ps | 90.08 ps, Q at 414.12 ps | 90.58 ps, Q at 413.46 ps | 376.10 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.05 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.05 ps | -50.05 ps | +0.000 ps | 0.744 ps | -50.55 ps, Q at 479.20 ps | -50.05 ps, Q at 471.95 ps | 429.57 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.01 ps | 134.77 ps | +0.244 ps | 6.738 ps | 134.52 ps, Q at 473.26 ps | 134.77 ps, Q at 472.54 ps | 429.61 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.24 ps | -118.41 ps | +76.172 ps | 2.100 ps | -118.65 ps, Q at 854.35 ps | -118.41 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.24 ps | -41.99 ps | -0.244 ps | 2.100 ps | -42.24 ps, Q at 414.10 ps | -41.99 ps, Q at 413.64 ps | 376.17 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 126.22 ps | 126.22 ps | +0.000 ps | 6.311 ps | 125.98 ps, Q at 441.10 ps | 126.22 ps, Q at 440.46 ps | 400.93 ps | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.69 ps | -109.13 ps | +75.439 ps | 2.000 ps | -109.38 ps, Q at 780.95 ps | -109.13 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.69 ps | -33.20 ps | -0.488 ps | 2.000 ps | -33.45 ps, Q at 381.77 ps | -33.20 ps, Q at 381.36 ps | 347.03 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.58 ps | 90.58 ps | +0.000 ps | 0.744 ps | 90.08 ps, Q at 416.33 ps | 90.58 ps, Q at 415.67 ps | 377.94 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.54 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.54 ps | -50.04 ps | -0.500 ps | 0.744 ps | -50.54 ps, Q at 473.31 ps | -50.04 ps, Q at 467.46 ps | 428.97 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.50 ps | 135.50 ps | +0.000 ps | 6.775 ps | 135.25 ps, Q at 472.45 ps | 135.50 ps, Q at 471.76 ps | 429.01 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.97 ps | -119.14 ps | +76.172 ps | 2.124 ps | -119.38 ps, Q at 802.70 ps | -119.14 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.97 ps | -42.48 ps | -0.488 ps | 2.124 ps | -42.72 ps, Q at 416.11 ps | -42.48 ps, Q at 415.65 ps | 377.97 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 127.44 ps | 127.20 ps | +0.244 ps | 6.360 ps | 126.95 ps, Q at 441.58 ps | 127.20 ps, Q at 440.95 ps | 400.88 ps | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -34.91 ps | -110.35 ps | +75.439 ps | 2.000 ps | -110.60 ps, Q at 745.50 ps | -110.35 ps, Q stays high | none | pass |
| hdll | mulu0 | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -34.91 ps | -34.18 ps | -0.732 ps | 2.000 ps | -34.42 ps, Q at 384.39 ps | -34.18 ps, Q at 383.97 ps | 349.44 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.36 ps | 89.36 ps | +0.000 ps | 0.744 ps | 88.86 ps, Q at 394.10 ps | 89.36 ps, Q at 393.45 ps | 357.87 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -45.17 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -45.17 ps | -45.17 ps | +0.000 ps | 0.744 ps | -45.67 ps, Q at 490.26 ps | -45.17 ps, Q at 475.42 ps | 435.31 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.13 ps | 130.13 ps | +0.000 ps | 6.506 ps | 129.88 ps, Q at 479.97 ps | 130.13 ps, Q at 478.84 ps | 435.34 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -33.94 ps | -115.97 ps | +82.031 ps | 2.000 ps | -116.21 ps, Q at 1002.45 ps | -115.97 ps, Q stays high | none | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -33.94 ps | -33.94 ps | +0.000 ps | 2.000 ps | -34.18 ps, Q at 393.42 ps | -33.94 ps, Q at 392.95 ps | 357.58 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 117.68 ps | 117.68 ps | +0.000 ps | 5.884 ps | 117.43 ps, Q at 444.93 ps | 117.68 ps, Q at 443.92 ps | 403.74 ps | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -21.48 ps | -103.03 ps | +81.543 ps | 2.000 ps | -103.27 ps, Q at 964.18 ps | -103.03 ps, Q stays high | none | pass |
| hdll | delvto | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -21.48 ps | -21.48 ps | +0.000 ps | 2.000 ps | -21.73 ps, Q at 357.56 ps | -21.48 ps, Q at 357.11 ps | 325.04 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.84 ps | 89.84 ps | +0.000 ps | 0.744 ps | 89.34 ps, Q at 405.27 ps | 89.84 ps, Q at 404.60 ps | 368.01 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -48.34 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -48.34 ps | -47.84 ps | -0.500 ps | 0.744 ps | -48.34 ps, Q at 475.89 ps | -47.84 ps, Q at 467.57 ps | 431.32 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 132.08 ps | 132.08 ps | +0.000 ps | 6.604 ps | 131.84 ps, Q at 474.65 ps | 132.08 ps, Q at 473.80 ps | 431.35 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -38.33 ps | -116.21 ps | +77.881 ps | 2.000 ps | -116.46 ps, Q does not cross | -116.21 ps, Q stays high | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -38.33 ps | -38.57 ps | +0.244 ps | 2.000 ps | -38.82 ps, Q at 405.15 ps | -38.57 ps, Q at 404.73 ps | 367.94 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 121.34 ps | 121.34 ps | +0.000 ps | 6.067 ps | 121.09 ps, Q at 441.21 ps | 121.34 ps, Q at 440.43 ps | 401.04 ps | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -27.59 ps | -105.22 ps | +77.637 ps | 2.000 ps | -105.47 ps, Q at 762.30 ps | -105.22 ps, Q stays high | none | pass |
| hdll | delvto | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -27.59 ps | -27.59 ps | +0.000 ps | 2.000 ps | -27.83 ps, Q at 370.93 ps | -27.59 ps, Q at 370.54 ps | 336.96 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.09 ps | 90.09 ps | +0.000 ps | 0.744 ps | 89.59 ps, Q at 412.98 ps | 90.09 ps, Q at 412.29 ps | 375.02 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.29 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.29 ps | -49.79 ps | -0.500 ps | 0.744 ps | -50.29 ps, Q at 469.77 ps | -49.79 ps, Q at 463.76 ps | 426.96 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.30 ps | 133.30 ps | +0.000 ps | 6.665 ps | 133.06 ps, Q at 469.92 ps | 133.30 ps, Q at 469.21 ps | 427.00 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.26 ps | -116.94 ps | +75.684 ps | 2.039 ps | -117.19 ps, Q at 729.53 ps | -116.94 ps, Q stays high | none | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.26 ps | -40.77 ps | -0.488 ps | 2.039 ps | -41.02 ps, Q at 412.62 ps | -40.77 ps, Q at 412.16 ps | 375.07 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 124.27 ps | 124.02 ps | +0.245 ps | 6.201 ps | 123.78 ps, Q at 438.71 ps | 124.02 ps, Q at 438.05 ps | 398.32 ps | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -32.23 ps | -107.18 ps | +74.951 ps | 2.000 ps | -107.42 ps, Q at 793.98 ps | -107.18 ps, Q stays high | none | pass |
| hdll | delvto | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -32.23 ps | -31.98 ps | -0.244 ps | 2.000 ps | -32.23 ps, Q at 380.94 ps | -31.98 ps, Q at 380.52 ps | 345.94 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.09 ps | 90.09 ps | +0.000 ps | 0.744 ps | 89.59 ps, Q at 414.65 ps | 90.09 ps, Q at 413.97 ps | 376.57 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.54 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.54 ps | -50.54 ps | +0.000 ps | 0.744 ps | -51.04 ps, Q at 474.25 ps | -50.54 ps, Q at 467.68 ps | 425.86 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.79 ps | 133.79 ps | +0.000 ps | 6.689 ps | 133.54 ps, Q at 468.58 ps | 133.79 ps, Q at 467.90 ps | 425.90 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -41.99 ps | -117.43 ps | +75.439 ps | 2.063 ps | -117.68 ps, Q at 704.38 ps | -117.43 ps, Q stays high | none | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -41.99 ps | -41.26 ps | -0.732 ps | 2.063 ps | -41.50 ps, Q at 414.33 ps | -41.26 ps, Q at 413.87 ps | 376.59 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 125.24 ps | 125.00 ps | +0.244 ps | 6.250 ps | 124.76 ps, Q at 437.99 ps | 125.00 ps, Q at 437.35 ps | 397.77 ps | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.45 ps | -108.15 ps | +74.707 ps | 2.000 ps | -108.40 ps, Q at 737.97 ps | -108.15 ps, Q stays high | none | pass |
| hdll | delvto | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.45 ps | -32.96 ps | -0.488 ps | 2.000 ps | -33.20 ps, Q at 383.27 ps | -32.96 ps, Q at 382.84 ps | 348.08 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 88.13 ps | 88.13 ps | +0.000 ps | 0.744 ps | 87.63 ps, Q at 392.95 ps | 88.13 ps, Q at 392.30 ps | 356.76 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -44.92 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -44.92 ps | -44.92 ps | +0.000 ps | 0.744 ps | -45.42 ps, Q at 491.22 ps | -44.92 ps, Q at 476.09 ps | 433.36 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 130.62 ps | 130.86 ps | -0.244 ps | 6.543 ps | 130.62 ps, Q at 476.79 ps | 130.86 ps, Q at 475.72 ps | 433.39 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -35.40 ps | -116.21 ps | +80.811 ps | 2.000 ps | -116.46 ps, Q at 1041.81 ps | -116.21 ps, Q stays high | none | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -35.40 ps | -35.40 ps | +0.000 ps | 2.000 ps | -35.64 ps, Q at 392.55 ps | -35.40 ps, Q at 392.10 ps | 356.53 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 118.90 ps | 118.90 ps | +0.000 ps | 5.945 ps | 118.65 ps, Q at 442.07 ps | 118.90 ps, Q at 441.10 ps | 401.80 ps | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -23.19 ps | -103.76 ps | +80.566 ps | 2.000 ps | -104.00 ps, Q at 917.83 ps | -103.76 ps, Q stays high | none | pass |
| hdll | idmult | tt_m40 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -23.19 ps | -23.19 ps | +0.000 ps | 2.000 ps | -23.44 ps, Q at 356.49 ps | -23.19 ps, Q at 356.07 ps | 324.04 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 89.36 ps | 89.86 ps | -0.500 ps | 0.744 ps | 89.36 ps, Q at 404.60 ps | 89.86 ps, Q at 403.95 ps | 367.81 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -47.85 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -47.85 ps | -47.85 ps | +0.000 ps | 0.744 ps | -48.35 ps, Q at 482.19 ps | -47.85 ps, Q at 472.84 ps | 431.73 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 133.06 ps | 133.06 ps | +0.000 ps | 6.653 ps | 132.81 ps, Q at 475.38 ps | 133.06 ps, Q at 474.53 ps | 431.76 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -39.79 ps | -117.19 ps | +77.393 ps | 2.000 ps | -117.43 ps, Q at 932.08 ps | -117.19 ps, Q stays high | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -39.79 ps | -39.79 ps | +0.000 ps | 2.000 ps | -40.04 ps, Q at 404.70 ps | -39.79 ps, Q at 404.29 ps | 367.79 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 122.80 ps | 122.80 ps | +0.000 ps | 6.140 ps | 122.56 ps, Q at 442.02 ps | 122.80 ps, Q at 441.25 ps | 401.46 ps | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -29.30 ps | -106.45 ps | +77.148 ps | 2.000 ps | -106.69 ps, Q at 794.78 ps | -106.45 ps, Q stays high | none | pass |
| hdll | idmult | tt_025 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -29.30 ps | -29.30 ps | +0.000 ps | 2.000 ps | -29.54 ps, Q at 370.60 ps | -29.30 ps, Q at 370.23 ps | 336.83 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.33 ps | 90.33 ps | +0.000 ps | 0.744 ps | 89.83 ps, Q at 413.83 ps | 90.33 ps, Q at 413.16 ps | 375.73 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.05 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.05 ps | -49.55 ps | -0.500 ps | 0.744 ps | -50.05 ps, Q at 472.38 ps | -49.55 ps, Q at 466.32 ps | 429.37 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.01 ps | 135.01 ps | +0.000 ps | 6.750 ps | 134.77 ps, Q at 472.41 ps | 135.01 ps, Q at 471.70 ps | 429.41 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -42.24 ps | -118.65 ps | +76.416 ps | 2.100 ps | -118.90 ps, Q at 717.05 ps | -118.65 ps, Q stays high | none | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -42.24 ps | -41.99 ps | -0.244 ps | 2.100 ps | -42.24 ps, Q at 413.52 ps | -41.99 ps, Q at 413.06 ps | 375.80 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 126.22 ps | 126.22 ps | +0.000 ps | 6.311 ps | 125.98 ps, Q at 441.23 ps | 126.22 ps, Q at 440.58 ps | 400.74 ps | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -33.94 ps | -109.38 ps | +75.440 ps | 2.000 ps | -109.62 ps, Q at 706.43 ps | -109.38 ps, Q stays high | none | pass |
| hdll | idmult | tt_100 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -33.94 ps | -33.45 ps | -0.488 ps | 2.000 ps | -33.69 ps, Q at 381.45 ps | -33.45 ps, Q at 381.03 ps | 346.67 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | setup_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | 90.58 ps | 90.58 ps | +0.000 ps | 0.744 ps | 90.08 ps, Q at 415.69 ps | 90.58 ps, Q at 415.03 ps | 377.55 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 0 | -50.54 ps | none | every run passes | 0.744 ps | none | none | none | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D rise at the middle entry | 122.5 and 122.5 ps | 1 | -50.54 ps | -50.04 ps | -0.500 ps | 0.744 ps | -50.54 ps, Q at 473.82 ps | -50.04 ps, Q at 467.83 ps | 428.82 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | 135.50 ps | 135.50 ps | +0.000 ps | 6.775 ps | 135.25 ps, Q at 472.31 ps | 135.50 ps, Q at 471.62 ps | 428.87 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 1 | -43.21 ps | -119.14 ps | +75.928 ps | 2.124 ps | -119.38 ps, Q at 877.61 ps | -119.14 ps, Q stays high | none | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the middle entry | 122.5 and 122.5 ps | 0 | -43.21 ps | -42.48 ps | -0.732 ps | 2.124 ps | -42.72 ps, Q at 415.54 ps | -42.48 ps, Q at 415.08 ps | 377.58 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | setup_rising D fall at the first entry | 10 and 10 ps | 1 | 127.44 ps | 127.44 ps | +0.000 ps | 6.372 ps | 127.20 ps, Q at 441.06 ps | 127.44 ps, Q at 440.43 ps | 400.74 ps | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 1 | -35.16 ps | -110.60 ps | +75.440 ps | 2.000 ps | -110.84 ps, Q at 683.55 ps | -110.60 ps, Q stays high | none | pass |
| hdll | idmult | tt_125 | dfrtp_1 | hold_rising D fall at the first entry | 10 and 10 ps | 0 | -35.16 ps | -34.42 ps | -0.732 ps | 2.000 ps | -34.67 ps, Q at 384.08 ps | -34.42 ps, Q at 383.66 ps | 349.06 ps | pass |
