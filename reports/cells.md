# Gate cells, nominal

Written by `mostrain summary` at commit 34b4b0d from the nominal tables under build/ and the sign-off reports of `signoff/hd.toml` and `signoff/hdll.toml` there.
The kit median is the median relative error of the cell's delay and slew entries against the kit's own tables, from `signoff`'s reference table. The largest arc error is the largest relative difference between a table figure and `signoff`'s own ngspice runs over every arc item of the four corners: a delay against the slowest side state that `signoff` ran, a slew against the range of the side states' slews.

| library | cell | kit median tt_025 % | kit median tt_100 % | largest arc error | transients per entry | job time |
|---|---|---:|---:|---|---:|---:|
| hd | inv_8 | 3.92 | 5.23 | 1.02 % (0.44 ps, sky130_fd_sc_hd__inv_8/tt_025/delay/A-Y/fall/between) | 1.57 to 1.72 | 921 s |
| hd | xnor2_1 | 1.79 | 1.72 | 0.68 % (0.33 ps, sky130_fd_sc_hd__xnor2_1/tt_m40/delay/B-Y~neg/fall/between) | 1.31 to 1.37 | 1714 s |
| hd | a2bb2oi_1 | 5.74 | 5.42 | 0.82 % (2.42 ps, sky130_fd_sc_hd__a2bb2oi_1/tt_m40/delay/B2-Y/fall/between) | 1.55 to 1.60 | 2121 s |
| hd | mux2i_1 | 4.81 | 4.63 | 0.82 % (2.53 ps, sky130_fd_sc_hd__mux2i_1/tt_025/delay/A1-Y/fall/between) | 1.48 to 1.51 | 1746 s |
| hdll | inv_8 | 5.18 | no kit table | 1.53 % (0.29 ps, sky130_fd_sc_hdll__inv_8/tt_m40/delay/A-Y/fall/between) | 1.50 to 1.93 | 888 s |
| hdll | xnor2_1 | 2.42 | no kit table | 1.19 % (0.98 ps, sky130_fd_sc_hdll__xnor2_1/tt_125/delay/B-Y~neg/fall/between) | 1.35 to 1.42 | 1350 s |
| hdll | a2bb2oi_1 | 7.62 | no kit table | 0.79 % (1.33 ps, sky130_fd_sc_hdll__a2bb2oi_1/tt_025/delay/B2-Y/fall/between) | 1.57 to 1.67 | 1766 s |
| hdll | mux2i_1 | 6.01 | no kit table | 0.95 % (1.77 ps, sky130_fd_sc_hdll__mux2i_1/tt_100/slew/A0-Y/rise/between) | 1.44 to 1.54 | 1538 s |

Each job runs one session of the four corners, whose models load once. The job time is the sum of the corners and the load.

The checks are the centres and edge middles that the grid ran, judged on the written table. The largest check is the largest miss as a share of the arc bound, and off estimate is the largest difference between a check and the miss that second differences estimated for it, in the same share.

| library | cell | corner | grid | transients | entries | per entry | screening | centres | edges | centres estimated | seconds | checks | largest check | off estimate | kept side states |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| hd | inv_8 | tt_m40 | 16 x 16 | 884 | 512 | 1.70 | 0 | 306 | 44 | 72 | 216.5 | 748 | 0.40 | 0.31 | one state per group |
| hd | inv_8 | tt_025 | 16 x 16 | 894 | 512 | 1.72 | 0 | 288 | 72 | 81 | 220.7 | 800 | 0.34 | 0.16 | one state per group |
| hd | inv_8 | tt_100 | 16 x 16 | 830 | 512 | 1.59 | 0 | 260 | 36 | 95 | 212.4 | 624 | 0.32 | 0.18 | one state per group |
| hd | inv_8 | tt_125 | 16 x 16 | 818 | 512 | 1.57 | 0 | 260 | 24 | 95 | 230.4 | 576 | 0.29 | 0.15 | one state per group |
| hd | xnor2_1 | tt_m40 | 14 x 10 | 1602 | 1120 | 1.37 | 0 | 392 | 0 | 68 | 323.5 | 784 | 0.29 | 0.10 | one state per group |
| hd | xnor2_1 | tt_025 | 14 x 12 | 1874 | 1344 | 1.35 | 0 | 440 | 0 | 88 | 431.1 | 880 | 0.22 | 0.10 | one state per group |
| hd | xnor2_1 | tt_100 | 14 x 12 | 1826 | 1344 | 1.31 | 0 | 392 | 0 | 94 | 462.0 | 784 | 0.20 | 0.12 | one state per group |
| hd | xnor2_1 | tt_125 | 13 x 12 | 1746 | 1248 | 1.35 | 0 | 408 | 0 | 81 | 457.7 | 816 | 0.22 | 0.09 | one state per group |
| hd | a2bb2oi_1 | tt_m40 | 13 x 10 | 1860 | 1040 | 1.59 | 120 | 448 | 0 | 52 | 478.1 | 896 | 0.26 | 0.15 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_025 | 13 x 10 | 1876 | 1040 | 1.60 | 120 | 464 | 0 | 50 | 486.0 | 928 | 0.24 | 0.21 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_100 | 13 x 10 | 1834 | 1040 | 1.56 | 120 | 424 | 0 | 55 | 516.4 | 848 | 0.20 | 0.16 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_125 | 13 x 10 | 1818 | 1040 | 1.55 | 120 | 408 | 0 | 57 | 605.9 | 816 | 0.19 | 0.15 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | mux2i_1 | tt_m40 | 13 x 10 | 1674 | 1040 | 1.51 | 40 | 472 | 0 | 49 | 403.9 | 944 | 0.29 | 0.20 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_025 | 13 x 10 | 1674 | 1040 | 1.51 | 40 | 472 | 0 | 49 | 395.4 | 944 | 0.27 | 0.23 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_100 | 13 x 10 | 1650 | 1040 | 1.49 | 40 | 448 | 0 | 52 | 451.1 | 896 | 0.21 | 0.20 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_125 | 13 x 10 | 1634 | 1040 | 1.48 | 40 | 432 | 0 | 54 | 468.7 | 864 | 0.20 | 0.15 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | inv_8 | tt_m40 | 16 x 16 | 802 | 512 | 1.53 | 0 | 264 | 4 | 93 | 192.8 | 536 | 0.26 | 0.14 | one state per group |
| hdll | inv_8 | tt_025 | 16 x 16 | 1004 | 512 | 1.93 | 0 | 450 | 20 | 0 | 239.6 | 948 | 0.31 | 0.32 | one state per group |
| hdll | inv_8 | tt_100 | 16 x 16 | 790 | 512 | 1.51 | 0 | 244 | 12 | 103 | 202.4 | 512 | 0.45 | 0.32 | one state per group |
| hdll | inv_8 | tt_125 | 16 x 16 | 782 | 512 | 1.50 | 0 | 232 | 16 | 109 | 212.9 | 504 | 0.30 | 0.14 | one state per group |
| hdll | xnor2_1 | tt_m40 | 12 x 10 | 1394 | 960 | 1.39 | 0 | 344 | 0 | 56 | 279.0 | 688 | 0.26 | 0.13 | one state per group |
| hdll | xnor2_1 | tt_025 | 12 x 10 | 1426 | 960 | 1.42 | 0 | 376 | 0 | 52 | 331.3 | 752 | 0.32 | 0.15 | one state per group |
| hdll | xnor2_1 | tt_100 | 13 x 10 | 1466 | 1040 | 1.35 | 0 | 336 | 0 | 66 | 346.4 | 672 | 0.25 | 0.12 | one state per group |
| hdll | xnor2_1 | tt_125 | 12 x 10 | 1402 | 960 | 1.39 | 0 | 352 | 0 | 55 | 352.0 | 704 | 0.32 | 0.14 | one state per group |
| hdll | a2bb2oi_1 | tt_m40 | 13 x 9 | 1676 | 936 | 1.57 | 120 | 368 | 0 | 50 | 402.6 | 736 | 0.22 | 0.15 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_025 | 12 x 9 | 1652 | 864 | 1.67 | 120 | 416 | 0 | 36 | 409.9 | 832 | 0.30 | 0.16 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_100 | 12 x 9 | 1612 | 864 | 1.62 | 120 | 376 | 0 | 41 | 449.6 | 752 | 0.22 | 0.22 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_125 | 12 x 9 | 1604 | 864 | 1.62 | 120 | 368 | 0 | 42 | 471.5 | 736 | 0.21 | 0.16 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | mux2i_1 | tt_m40 | 13 x 9 | 1482 | 936 | 1.48 | 40 | 384 | 0 | 48 | 362.9 | 768 | 0.24 | 0.12 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_025 | 14 x 9 | 1546 | 1008 | 1.44 | 40 | 376 | 0 | 57 | 363.9 | 752 | 0.24 | 0.08 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_100 | 12 x 9 | 1434 | 864 | 1.54 | 40 | 408 | 0 | 37 | 365.2 | 816 | 0.23 | 0.21 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_125 | 12 x 9 | 1418 | 864 | 1.52 | 40 | 392 | 0 | 39 | 412.2 | 784 | 0.22 | 0.23 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
