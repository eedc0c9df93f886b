# The disable definition of einvp_2

Written by `python -m mostrain.disable_study` at commit f7d2a6e, nominal at tt_025. Generated; do not edit.

A disable holds the output at a level through a stiff source and runs from the enable pin at its input threshold to the last time the driver's current into the output falls to a share of its value before the edge. The study runs each output edge at the kit's first, middle and last slew into the lightest load, with the output held at 10, 50 and 90 % of the swing from the rail that the driver held it at, and the delay taken at 10, 50 and 90 % of the current. The kit's figure is its table at the same slew and its lightest load. The stated definition holds the output at the output threshold (50 %) and takes 10 % of the current.

## hd

| edge | slew (ps) | held at | 10 % of the current (ps) | 50 % of the current (ps) | 90 % of the current (ps) | kit (ps) |
|---|---:|---:|---:|---:|---:|---:|
| rise | 10 | 10 % | 10.72 | 5.80 | 2.44 | 15.25 |
| rise | 10 | 50 % | 13.97 | 3.31 | -1.14 | 15.25 |
| rise | 10 | 90 % | 13.57 | 2.86 | -1.56 | 15.25 |
| rise | 122.5 | 10 % | 16.05 | -12.50 | -59.84 | 17.48 |
| rise | 122.5 | 50 % | 12.64 | -27.88 | -69.91 | 17.48 |
| rise | 122.5 | 90 % | 11.76 | -30.54 | -72.33 | 17.48 |
| rise | 1500 | 10 % | 103.79 | -223.98 | -859.87 | 55.50 |
| rise | 1500 | 50 % | 40.85 | -409.19 | -922.41 | 55.50 |
| rise | 1500 | 90 % | 32.74 | -439.66 | -948.34 | 55.50 |
| fall | 10 | 10 % | 110.19 | 74.28 | 60.03 | 98.30 |
| fall | 10 | 50 % | 110.20 | 60.66 | 42.63 | 98.30 |
| fall | 10 | 90 % | 103.00 | 57.44 | 39.94 | 98.30 |
| fall | 122.5 | 10 % | 159.28 | 123.07 | 107.18 | 149.57 |
| fall | 122.5 | 50 % | 158.89 | 107.79 | 80.75 | 149.57 |
| fall | 122.5 | 90 % | 151.72 | 104.15 | 76.57 | 149.57 |
| fall | 1500 | 10 % | 490.73 | 406.75 | 277.07 | 380.97 |
| fall | 1500 | 50 % | 465.44 | 364.26 | 231.03 | 380.97 |
| fall | 1500 | 90 % | 456.50 | 353.92 | 217.89 | 380.97 |

Negative delays, of 18 a share: 0 at 10 %, 6 at 50 %, 8 at 90 %. At the stated share the held level moves a delay by up to 71.1 ps.

## hdll

| edge | slew (ps) | held at | 10 % of the current (ps) | 50 % of the current (ps) | 90 % of the current (ps) | kit (ps) |
|---|---:|---:|---:|---:|---:|---:|
| rise | 10 | 10 % | 9.90 | 6.61 | 3.58 | 15.74 |
| rise | 10 | 50 % | 14.47 | 4.48 | 0.26 | 15.74 |
| rise | 10 | 90 % | 14.00 | 4.02 | -0.11 | 15.74 |
| rise | 122.5 | 10 % | 14.72 | -7.73 | -42.20 | 16.95 |
| rise | 122.5 | 50 % | 12.52 | -19.24 | -50.84 | 16.95 |
| rise | 122.5 | 90 % | 11.77 | -21.27 | -52.78 | 16.95 |
| rise | 1500 | 10 % | 80.09 | -166.05 | -641.95 | 50.33 |
| rise | 1500 | 50 % | 33.88 | -305.18 | -690.21 | 50.33 |
| rise | 1500 | 90 % | 27.53 | -328.09 | -709.84 | 50.33 |
| fall | 10 | 10 % | 130.62 | 89.60 | 72.16 | 110.05 |
| fall | 10 | 50 % | 131.35 | 72.34 | 50.72 | 110.05 |
| fall | 10 | 90 % | 125.07 | 69.35 | 48.27 | 110.05 |
| fall | 122.5 | 10 % | 168.32 | 127.25 | 109.74 | 149.20 |
| fall | 122.5 | 50 % | 169.01 | 109.82 | 86.95 | 149.20 |
| fall | 122.5 | 90 % | 162.69 | 106.84 | 84.13 | 149.20 |
| fall | 1500 | 10 % | 530.95 | 438.46 | 321.13 | 382.80 |
| fall | 1500 | 50 % | 494.01 | 396.43 | 274.16 | 382.80 |
| fall | 1500 | 90 % | 485.77 | 388.88 | 265.69 | 382.80 |

Negative delays, of 18 a share: 0 at 10 %, 6 at 50 %, 7 at 90 %. At the stated share the held level moves a delay by up to 52.6 ps.

## Choice

A figure that times the driver turning off must end where the driver has let go, not where it has begun to. TE drives the enable device of the pull-down directly, so at slow slews the current of a rise starts to fall well before TE reaches its input threshold, and a figure taken early in that fall comes out negative. The earliest figure of the study is -948.3 ps, at 90 % of the current (rise, slew 1500 ps, held at 90 %). At 10 % of the current every figure of the study is positive. The output is held at the output threshold, where the cell's other arcs are timed. Held near the rail that the driver held it at, the driver works in its linear region and its current falls later at slow slews.

