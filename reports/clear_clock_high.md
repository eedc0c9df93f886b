# The clear arc of dfrtp_1 with the clock high

Written by `python -m mostrain.clear_study` at commit c724e6d from the nominal tables of the build. Generated; do not edit.

The clear table keeps one side state, the first of the screen, and a job fails when another is slower by more than half the arc bound at a screening point. The study runs every side state at every entry of the written table and compares it with the kept state. The excess is the delay's difference as a share of the arc bound, positive where the state is slower. The transition difference is in per cent of the kept state's transition and as a share of the arc bound.

| library | corner | kept | state | most slower | at | most faster | at | largest transition difference | share of the bound | at |
|---|---|---|---|---:|---|---:|---|---:|---:|---|
| hd | tt_m40 | !CLK&!D | !CLK&D | +0.003 | slew 35 ps, load 114.5 fF | -0.002 | slew 428.6 ps, load 114.5 fF | +0.03 % | 0.01 | slew 528.1 ps, load 0.5 fF |
| hd | tt_m40 | !CLK&!D | CLK&!D | +0.142 | slew 10 ps, load 114.5 fF | -0.553 | slew 10 ps, load 18.71 fF | -10.51 % | 2.10 | slew 1500 ps, load 7.566 fF |
| hd | tt_m40 | !CLK&!D | CLK&D | +0.142 | slew 10 ps, load 114.5 fF | -0.554 | slew 10 ps, load 18.71 fF | -10.51 % | 2.10 | slew 1500 ps, load 7.566 fF |
| hd | tt_025 | !CLK&!D | !CLK&D | +0.001 | slew 122.5 ps, load 126.8 fF | -0.002 | slew 229.1 ps, load 126.8 fF | +0.04 % | 0.01 | slew 122.5 ps, load 126.8 fF |
| hd | tt_025 | !CLK&!D | CLK&!D | +0.171 | slew 1500 ps, load 79.94 fF | -0.511 | slew 10 ps, load 20.03 fF | +11.68 % | 2.34 | slew 1500 ps, load 31.77 fF |
| hd | tt_025 | !CLK&!D | CLK&D | +0.171 | slew 1500 ps, load 79.94 fF | -0.511 | slew 10 ps, load 20.03 fF | +11.68 % | 2.34 | slew 1500 ps, load 31.77 fF |
| hd | tt_100 | !CLK&!D | !CLK&D | +0.003 | slew 10 ps, load 137 fF | -0.005 | slew 35 ps, load 137 fF | -0.05 % | 0.01 | slew 650.7 ps, load 2.034 fF |
| hd | tt_100 | !CLK&!D | CLK&!D | +0.219 | slew 1500 ps, load 53.75 fF | -0.476 | slew 10 ps, load 13.21 fF | +10.77 % | 2.15 | slew 1500 ps, load 33.67 fF |
| hd | tt_100 | !CLK&!D | CLK&D | +0.219 | slew 1500 ps, load 53.75 fF | -0.476 | slew 10 ps, load 13.21 fF | +10.77 % | 2.15 | slew 1500 ps, load 33.67 fF |
| hd | tt_125 | !CLK&!D | !CLK&D | +0.004 | slew 428.6 ps, load 139.8 fF | -0.001 | slew 35 ps, load 4.135 fF | -0.04 % | 0.01 | slew 1500 ps, load 21.38 fF |
| hd | tt_125 | !CLK&!D | CLK&!D | +0.232 | slew 1500 ps, load 54.67 fF | -0.465 | slew 10 ps, load 13.37 fF | +10.62 % | 2.12 | slew 1500 ps, load 21.38 fF |
| hd | tt_125 | !CLK&!D | CLK&D | +0.232 | slew 1500 ps, load 54.67 fF | -0.466 | slew 10 ps, load 13.37 fF | +10.62 % | 2.12 | slew 1500 ps, load 21.38 fF |
| hdll | tt_m40 | !CLK&D | !CLK&!D | +0.001 | slew 122.5 ps, load 1.83 fF | -0.001 | slew 35 ps, load 89.79 fF | +0.04 % | 0.01 | slew 10 ps, load 3.502 fF |
| hdll | tt_m40 | !CLK&D | CLK&!D | +0.134 | slew 10 ps, load 89.79 fF | -0.527 | slew 10 ps, load 15.92 fF | -9.11 % | 1.82 | slew 1500 ps, load 6.7 fF |
| hdll | tt_m40 | !CLK&D | CLK&D | +0.134 | slew 10 ps, load 89.79 fF | -0.527 | slew 10 ps, load 15.92 fF | -9.13 % | 1.83 | slew 1500 ps, load 6.7 fF |
| hdll | tt_025 | !CLK&D | !CLK&!D | +0.001 | slew 122.5 ps, load 0.5 fF | -0.001 | slew 10 ps, load 0.5 fF | +0.05 % | 0.01 | slew 10 ps, load 3.496 fF |
| hdll | tt_025 | !CLK&D | CLK&!D | +0.164 | slew 10 ps, load 89.39 fF | -0.523 | slew 10 ps, load 15.87 fF | -8.12 % | 1.62 | slew 1500 ps, load 6.685 fF |
| hdll | tt_025 | !CLK&D | CLK&D | +0.164 | slew 10 ps, load 89.39 fF | -0.522 | slew 10 ps, load 15.87 fF | -8.24 % | 1.65 | slew 1500 ps, load 6.685 fF |
| hdll | tt_100 | !CLK&!D | !CLK&D | +0.001 | slew 10 ps, load 90.16 fF | -0.002 | slew 122.5 ps, load 3.507 fF | +0.03 % | 0.01 | slew 229.1 ps, load 34.04 fF |
| hdll | tt_100 | !CLK&!D | CLK&!D | +0.195 | slew 10 ps, load 90.16 fF | -0.502 | slew 10 ps, load 15.96 fF | +8.64 % | 1.73 | slew 1500 ps, load 34.04 fF |
| hdll | tt_100 | !CLK&!D | CLK&D | +0.195 | slew 10 ps, load 90.16 fF | -0.503 | slew 10 ps, load 15.96 fF | +8.66 % | 1.73 | slew 1500 ps, load 34.04 fF |
| hdll | tt_125 | !CLK&!D | !CLK&D | +0.002 | slew 229.1 ps, load 0.5 fF | -0.002 | slew 35 ps, load 90.64 fF | -0.05 % | 0.01 | slew 528.1 ps, load 47.32 fF |
| hdll | tt_125 | !CLK&!D | CLK&!D | +0.202 | slew 10 ps, load 90.64 fF | -0.493 | slew 10 ps, load 16.01 fF | +8.62 % | 1.72 | slew 1500 ps, load 34.19 fF |
| hdll | tt_125 | !CLK&!D | CLK&D | +0.202 | slew 10 ps, load 90.64 fF | -0.493 | slew 10 ps, load 16.01 fF | +8.62 % | 1.72 | slew 1500 ps, load 34.19 fF |

The kept state's runs here lie within 0.032 ps of the written table at every entry.

