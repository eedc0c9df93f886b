# Gate cells, nominal

Written by `mostrain summary` at commit 024433f from the nominal tables under build/ and the sign-off reports of `signoff/hd.toml` and `signoff/hdll.toml` there.
The kit median is the median relative error of the cell's delay and slew entries against the kit's own tables, from `signoff`'s reference table. The largest arc error is the largest relative difference between a table figure and `signoff`'s own ngspice runs over every arc item of the four corners: a delay against the slowest side state that `signoff` ran, a slew against the range of the side states' slews.

| library | cell | kit median tt_025 % | kit median tt_100 % | largest arc error | transients per entry | job time |
|---|---|---:|---:|---|---:|---:|
| hd | inv_8 | 3.88 | 5.22 | 1.01 % (0.44 ps, sky130_fd_sc_hd__inv_8/tt_025/delay/A-Y/fall/between) | 1.53 to 1.70 | 132 s |
| hd | xnor2_1 | 1.79 | 1.73 | 1.12 % (0.87 ps, sky130_fd_sc_hd__xnor2_1/tt_100/delay/B-Y~neg/fall/between) | 1.34 to 1.37 | 222 s |
| hd | a2bb2oi_1 | 5.79 | 5.34 | 0.83 % (2.53 ps, sky130_fd_sc_hd__a2bb2oi_1/tt_m40/delay/B2-Y/fall/between) | 1.53 to 1.61 | 249 s |
| hd | mux2i_1 | 4.82 | 4.65 | 0.83 % (2.62 ps, sky130_fd_sc_hd__mux2i_1/tt_025/delay/A1-Y/fall/between) | 1.47 to 1.52 | 225 s |
| hdll | inv_8 | 5.23 | no kit table | 1.54 % (0.29 ps, sky130_fd_sc_hdll__inv_8/tt_m40/delay/A-Y/fall/between) | 1.48 to 1.57 | 121 s |
| hdll | xnor2_1 | 2.42 | no kit table | 1.20 % (0.98 ps, sky130_fd_sc_hdll__xnor2_1/tt_125/delay/B-Y~neg/fall/between) | 1.39 to 1.42 | 189 s |
| hdll | a2bb2oi_1 | 7.59 | no kit table | 0.82 % (1.38 ps, sky130_fd_sc_hdll__a2bb2oi_1/tt_025/delay/B2-Y/fall/between) | 1.62 to 1.71 | 221 s |
| hdll | mux2i_1 | 6.04 | no kit table | 0.95 % (1.78 ps, sky130_fd_sc_hdll__mux2i_1/tt_100/slew/A0-Y/rise/between) | 1.43 to 1.54 | 199 s |

Each job runs one session of the four corners, whose models load once. The job time is the sum of the corners and the load.

The checks are the centres and edge middles that the grid ran, judged on the written table. The largest check is the largest miss as a share of the arc bound, and off estimate is the largest difference between a check and the miss that second differences estimated for it, in the same share.

| library | cell | corner | grid | transients | entries | per entry | screening | centres | edges | centres estimated | seconds | checks | largest check | off estimate | kept side states |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| hd | inv_8 | tt_m40 | 16 x 16 | 868 | 512 | 1.70 | 0 | 306 | 44 | 72 | 28.5 | 748 | 0.40 | 0.32 | one state per group |
| hd | inv_8 | tt_025 | 16 x 16 | 872 | 512 | 1.70 | 0 | 288 | 66 | 81 | 33.0 | 784 | 0.34 | 0.16 | one state per group |
| hd | inv_8 | tt_100 | 16 x 16 | 808 | 512 | 1.58 | 0 | 258 | 32 | 96 | 31.8 | 604 | 0.34 | 0.17 | one state per group |
| hd | inv_8 | tt_125 | 16 x 16 | 786 | 512 | 1.53 | 0 | 254 | 14 | 98 | 32.2 | 540 | 0.29 | 0.14 | one state per group |
| hd | xnor2_1 | tt_m40 | 14 x 10 | 1538 | 1120 | 1.37 | 0 | 392 | 0 | 68 | 46.9 | 784 | 0.29 | 0.10 | one state per group |
| hd | xnor2_1 | tt_025 | 14 x 12 | 1802 | 1344 | 1.34 | 0 | 432 | 0 | 89 | 55.2 | 864 | 0.22 | 0.09 | one state per group |
| hd | xnor2_1 | tt_100 | 13 x 12 | 1690 | 1248 | 1.35 | 0 | 416 | 0 | 80 | 60.1 | 832 | 0.24 | 0.12 | one state per group |
| hd | xnor2_1 | tt_125 | 13 x 12 | 1682 | 1248 | 1.35 | 0 | 408 | 0 | 81 | 53.8 | 816 | 0.22 | 0.09 | one state per group |
| hd | a2bb2oi_1 | tt_m40 | 13 x 10 | 1660 | 1040 | 1.60 | 120 | 440 | 0 | 53 | 58.1 | 880 | 0.26 | 0.16 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_025 | 13 x 10 | 1674 | 1040 | 1.61 | 120 | 456 | 0 | 51 | 66.2 | 912 | 0.24 | 0.20 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_100 | 13 x 10 | 1634 | 1040 | 1.57 | 120 | 416 | 0 | 56 | 60.9 | 832 | 0.20 | 0.16 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise A1_N&!A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_125 | 13 x 10 | 1594 | 1040 | 1.53 | 120 | 376 | 0 | 61 | 57.5 | 752 | 0.19 | 0.16 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | mux2i_1 | tt_m40 | 13 x 10 | 1570 | 1040 | 1.51 | 40 | 464 | 0 | 50 | 47.5 | 928 | 0.30 | 0.20 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_025 | 13 x 10 | 1586 | 1040 | 1.52 | 40 | 480 | 0 | 48 | 52.9 | 960 | 0.27 | 0.24 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_100 | 13 x 10 | 1538 | 1040 | 1.48 | 40 | 432 | 0 | 54 | 64.1 | 864 | 0.21 | 0.19 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_125 | 13 x 10 | 1530 | 1040 | 1.47 | 40 | 424 | 0 | 55 | 54.0 | 848 | 0.20 | 0.15 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | inv_8 | tt_m40 | 16 x 16 | 782 | 512 | 1.53 | 0 | 260 | 4 | 95 | 28.4 | 528 | 0.26 | 0.14 | one state per group |
| hdll | inv_8 | tt_025 | 16 x 16 | 802 | 512 | 1.57 | 0 | 264 | 20 | 93 | 27.3 | 576 | 0.30 | 0.32 | one state per group |
| hdll | inv_8 | tt_100 | 16 x 16 | 764 | 512 | 1.49 | 0 | 238 | 8 | 106 | 28.0 | 492 | 0.45 | 0.32 | one state per group |
| hdll | inv_8 | tt_125 | 16 x 16 | 758 | 512 | 1.48 | 0 | 228 | 12 | 111 | 31.7 | 488 | 0.31 | 0.15 | one state per group |
| hdll | xnor2_1 | tt_m40 | 12 x 10 | 1338 | 960 | 1.39 | 0 | 352 | 0 | 55 | 39.2 | 704 | 0.26 | 0.13 | one state per group |
| hdll | xnor2_1 | tt_025 | 12 x 10 | 1362 | 960 | 1.42 | 0 | 376 | 0 | 52 | 44.0 | 752 | 0.32 | 0.13 | one state per group |
| hdll | xnor2_1 | tt_100 | 12 x 10 | 1338 | 960 | 1.39 | 0 | 352 | 0 | 55 | 49.7 | 704 | 0.33 | 0.11 | one state per group |
| hdll | xnor2_1 | tt_125 | 12 x 10 | 1338 | 960 | 1.39 | 0 | 352 | 0 | 55 | 50.4 | 704 | 0.33 | 0.14 | one state per group |
| hdll | a2bb2oi_1 | tt_m40 | 12 x 9 | 1476 | 864 | 1.71 | 120 | 432 | 0 | 34 | 52.9 | 864 | 0.23 | 0.15 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise A1_N&!A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_025 | 12 x 9 | 1468 | 864 | 1.70 | 120 | 424 | 0 | 35 | 54.3 | 848 | 0.31 | 0.16 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise A1_N&!A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_100 | 12 x 9 | 1428 | 864 | 1.65 | 120 | 384 | 0 | 40 | 56.3 | 768 | 0.23 | 0.22 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise A1_N&!A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_125 | 12 x 9 | 1404 | 864 | 1.62 | 120 | 360 | 0 | 43 | 50.4 | 720 | 0.22 | 0.15 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | mux2i_1 | tt_m40 | 13 x 9 | 1414 | 936 | 1.51 | 40 | 400 | 0 | 46 | 47.2 | 800 | 0.24 | 0.19 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_025 | 14 x 9 | 1442 | 1008 | 1.43 | 40 | 368 | 0 | 58 | 48.4 | 736 | 0.25 | 0.08 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_100 | 12 x 9 | 1330 | 864 | 1.54 | 40 | 400 | 0 | 38 | 52.6 | 800 | 0.23 | 0.22 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_125 | 12 x 9 | 1322 | 864 | 1.53 | 40 | 392 | 0 | 39 | 44.2 | 784 | 0.23 | 0.24 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
