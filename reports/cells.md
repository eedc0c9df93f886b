# Gate cells

Written by `mostrain summary` at commit 30f2a14 from the tables under build/ and the sign-off reports of `signoff/hd.toml` and `signoff/hdll.toml` there.
The kit median is the median relative error of the cell's delay and slew entries against the kit's own tables, from `signoff`'s reference table. The largest arc error is the largest relative difference between a table figure and `signoff`'s own ngspice runs over every arc item of the four corners: a delay against the slowest side state that `signoff` ran, a slew against the range of the side states' slews.

| library | cell | kit median tt_025 % | kit median tt_100 % | largest arc error | transients per entry | job time |
|---|---|---:|---:|---|---:|---:|
| hd | inv_8 | 5.11 | 5.68 | 1.02 % (0.44 ps, sky130_fd_sc_hd__inv_8/tt_025/delay/A-Y/fall/between) | 1.55 to 1.65 | 328 s |
| hd | xnor2_1 | 1.74 | 1.72 | 0.68 % (0.33 ps, sky130_fd_sc_hd__xnor2_1/tt_m40/delay/B-Y~neg/fall/between) | 1.31 to 1.35 | 473 s |
| hd | a2bb2oi_1 | 6.38 | 5.85 | 0.91 % (4.08 ps, sky130_fd_sc_hd__a2bb2oi_1/tt_125/delay/B2-Y/rise/between) | 1.57 to 1.58 | 630 s |
| hd | mux2i_1 | 4.68 | 4.57 | 0.83 % (1.80 ps, sky130_fd_sc_hd__mux2i_1/tt_125/slew/A0-Y/rise/between) | 1.42 to 1.45 | 472 s |
| hdll | inv_8 | 5.80 | no kit table | 1.53 % (0.29 ps, sky130_fd_sc_hdll__inv_8/tt_m40/delay/A-Y/fall/between) | 1.44 to 1.54 | 358 s |
| hdll | xnor2_1 | 2.30 | no kit table | 1.19 % (0.98 ps, sky130_fd_sc_hdll__xnor2_1/tt_125/delay/B-Y~neg/fall/between) | 1.32 to 1.35 | 478 s |
| hdll | a2bb2oi_1 | 8.37 | no kit table | 1.40 % (0.85 ps, sky130_fd_sc_hdll__a2bb2oi_1/tt_100/slew/A1_N-Y/fall/between) | 1.54 to 1.59 | 472 s |
| hdll | mux2i_1 | 5.77 | no kit table | 0.87 % (1.09 ps, sky130_fd_sc_hdll__mux2i_1/tt_025/delay/A1-Y/fall/between) | 1.40 to 1.44 | 509 s |

A job is one corner of a cell, whose session loads the models. The time of a cell is the sum of its four jobs with their loads.

The checks are the centres and edge middles that the grid ran, judged on the written table. The largest check is the largest miss as a share of the arc bound, and off estimate is the largest difference between a check and the miss that second differences estimated for it, in the same share.

| library | cell | corner | grid | transients | entries | per entry | screening | centres | edges | centres estimated | seconds | checks | largest check | off estimate | kept side states |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| hd | inv_8 | tt_m40 | 11 x 13, 16 x 16 | 659 | 399 | 1.61 | 0 | 216 | 22 | 129 | 58.4 | 500 | 0.40 | 0.31 | one state per group |
| hd | inv_8 | tt_025 | 12 x 13, 16 x 16 | 694 | 412 | 1.65 | 0 | 224 | 36 | 133 | 103.6 | 560 | 0.34 | 0.16 | one state per group |
| hd | inv_8 | tt_100 | 13 x 13, 15 x 16 | 659 | 409 | 1.57 | 0 | 210 | 18 | 144 | 57.8 | 472 | 0.32 | 0.18 | one state per group |
| hd | inv_8 | tt_125 | 13 x 13, 15 x 16 | 651 | 409 | 1.55 | 0 | 208 | 12 | 146 | 56.0 | 444 | 0.29 | 0.16 | one state per group |
| hd | xnor2_1 | tt_m40 | 10 x 8, 12 x 10, 11 x 8, 14 x 10 | 1218 | 856 | 1.35 | 0 | 272 | 0 | 213 | 84.1 | 544 | 0.29 | 0.11 | one state per group |
| hd | xnor2_1 | tt_025 | 10 x 8, 12 x 10, 11 x 9, 14 x 12 | 1320 | 934 | 1.34 | 0 | 296 | 0 | 237 | 160.0 | 592 | 0.24 | 0.16 | one state per group |
| hd | xnor2_1 | tt_100 | 11 x 8, 12 x 10, 14 x 12 | 1362 | 992 | 1.31 | 0 | 280 | 0 | 271 | 90.7 | 560 | 0.21 | 0.12 | one state per group |
| hd | xnor2_1 | tt_125 | 11 x 8, 12 x 10, 12 x 9, 13 x 12 | 1324 | 944 | 1.33 | 0 | 290 | 0 | 244 | 90.1 | 580 | 0.22 | 0.13 | one state per group |
| hd | a2bb2oi_1 | tt_m40 | 9 x 5, 7 x 7, 10 x 7, 9 x 8, 12 x 10, 10 x 8, 13 x 10 | 1173 | 611 | 1.58 | 120 | 190 | 0 | 290 | 96.1 | 380 | 0.26 | 0.21 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_025 | 10 x 5, 9 x 7, 10 x 7, 9 x 8, 12 x 10, 10 x 8, 13 x 10 | 1205 | 635 | 1.57 | 120 | 198 | 0 | 302 | 179.1 | 396 | 0.26 | 0.21 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_100 | 10 x 5, 8 x 7, 10 x 7, 12 x 10, 10 x 9, 13 x 10 | 1211 | 636 | 1.58 | 120 | 205 | 0 | 296 | 104.0 | 410 | 0.36 | 0.21 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_125 | 10 x 5, 8 x 7, 10 x 7, 12 x 10, 10 x 9, 13 x 10 | 1206 | 636 | 1.57 | 120 | 200 | 0 | 301 | 170.1 | 400 | 0.32 | 0.18 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | mux2i_1 | tt_m40 | 10 x 8, 13 x 10, 9 x 8, 12 x 10 | 1255 | 804 | 1.44 | 40 | 289 | 0 | 269 | 94.7 | 578 | 0.29 | 0.20 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_025 | 10 x 9, 13 x 10, 10 x 7, 12 x 10 | 1290 | 820 | 1.45 | 40 | 308 | 0 | 268 | 151.0 | 616 | 0.27 | 0.23 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_100 | 11 x 9, 13 x 10, 10 x 9, 9 x 7, 12 x 10 | 1278 | 815 | 1.45 | 40 | 301 | 0 | 277 | 85.6 | 602 | 0.28 | 0.20 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_125 | 11 x 9, 13 x 10, 10 x 7, 12 x 10 | 1286 | 838 | 1.42 | 40 | 286 | 0 | 303 | 90.2 | 572 | 0.24 | 0.14 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | inv_8 | tt_m40 | 11 x 13, 16 x 16 | 608 | 399 | 1.48 | 0 | 185 | 2 | 160 | 89.7 | 374 | 0.26 | 0.21 | one state per group |
| hdll | inv_8 | tt_025 | 11 x 13, 16 x 16 | 630 | 399 | 1.54 | 0 | 199 | 10 | 146 | 54.0 | 422 | 0.27 | 0.17 | one state per group |
| hdll | inv_8 | tt_100 | 15 x 13, 15 x 16 | 657 | 435 | 1.47 | 0 | 196 | 4 | 182 | 55.5 | 400 | 0.28 | 0.15 | one state per group |
| hdll | inv_8 | tt_125 | 15 x 13, 16 x 16 | 667 | 451 | 1.44 | 0 | 192 | 2 | 201 | 96.9 | 388 | 0.27 | 0.20 | one state per group |
| hdll | xnor2_1 | tt_m40 | 9 x 7, 12 x 9, 11 x 8, 12 x 10 | 1068 | 758 | 1.32 | 0 | 220 | 0 | 195 | 132.5 | 440 | 0.26 | 0.13 | one state per group |
| hdll | xnor2_1 | tt_025 | 10 x 7, 12 x 9, 11 x 8, 12 x 10 | 1106 | 772 | 1.35 | 0 | 244 | 0 | 189 | 78.0 | 488 | 0.32 | 0.13 | one state per group |
| hdll | xnor2_1 | tt_100 | 10 x 7, 12 x 9, 11 x 8, 13 x 10 | 1108 | 792 | 1.32 | 0 | 226 | 0 | 207 | 133.1 | 452 | 0.25 | 0.15 | one state per group |
| hdll | xnor2_1 | tt_125 | 9 x 7, 12 x 9, 11 x 8, 12 x 10 | 1072 | 758 | 1.33 | 0 | 224 | 0 | 193 | 75.4 | 448 | 0.32 | 0.15 | one state per group |
| hdll | a2bb2oi_1 | tt_m40 | 8 x 5, 8 x 7, 11 x 7, 9 x 7, 12 x 9, 10 x 7, 13 x 9 | 1090 | 571 | 1.54 | 120 | 147 | 0 | 297 | 92.2 | 294 | 0.22 | 0.20 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_025 | 8 x 5, 8 x 7, 11 x 7, 9 x 7, 12 x 9, 10 x 7 | 1097 | 562 | 1.58 | 120 | 163 | 0 | 273 | 86.2 | 326 | 0.23 | 0.11 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_100 | 9 x 5, 7 x 7, 8 x 5, 10 x 7, 9 x 7, 12 x 9 | 1087 | 553 | 1.59 | 120 | 162 | 0 | 266 | 147.4 | 324 | 0.30 | 0.22 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_125 | 9 x 5, 7 x 7, 8 x 5, 10 x 7, 9 x 7, 12 x 9 | 1082 | 553 | 1.58 | 120 | 157 | 0 | 271 | 83.3 | 314 | 0.23 | 0.17 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | mux2i_1 | tt_m40 | 10 x 8, 13 x 9, 9 x 7, 12 x 8 | 1100 | 712 | 1.40 | 40 | 226 | 0 | 263 | 142.6 | 452 | 0.27 | 0.12 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_025 | 10 x 8, 13 x 9, 9 x 7, 12 x 9 | 1142 | 736 | 1.42 | 40 | 244 | 0 | 257 | 83.2 | 488 | 0.24 | 0.14 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_100 | 9 x 8, 12 x 9, 10 x 8, 9 x 7, 12 x 8 | 1086 | 686 | 1.44 | 40 | 238 | 0 | 226 | 141.4 | 476 | 0.27 | 0.21 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_125 | 9 x 8, 12 x 9, 10 x 8, 9 x 7, 12 x 8 | 1080 | 686 | 1.43 | 40 | 232 | 0 | 231 | 81.6 | 464 | 0.26 | 0.23 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |

The hooks run in the jobs of nominal, on its points, and each judges its own tables at the same checks.

| library | cell | hook | corner | checks | largest check | off estimate |
|---|---|---|---|---:|---:|---:|
| hd | inv_8 | mulu0 | tt_m40 | 500 | 0.40 | 0.31 |
| hd | inv_8 | mulu0 | tt_025 | 560 | 0.35 | 0.17 |
| hd | inv_8 | mulu0 | tt_100 | 472 | 0.33 | 0.18 |
| hd | inv_8 | mulu0 | tt_125 | 444 | 0.31 | 0.16 |
| hd | inv_8 | delvto | tt_m40 | 500 | 0.40 | 0.31 |
| hd | inv_8 | delvto | tt_025 | 560 | 0.37 | 0.16 |
| hd | inv_8 | delvto | tt_100 | 472 | 0.34 | 0.18 |
| hd | inv_8 | delvto | tt_125 | 444 | 0.31 | 0.16 |
| hd | inv_8 | idmult | tt_m40 | 500 | 0.40 | 0.31 |
| hd | inv_8 | idmult | tt_025 | 560 | 0.35 | 0.17 |
| hd | inv_8 | idmult | tt_100 | 472 | 0.34 | 0.18 |
| hd | inv_8 | idmult | tt_125 | 444 | 0.31 | 0.16 |
| hd | xnor2_1 | mulu0 | tt_m40 | 544 | 0.29 | 0.10 |
| hd | xnor2_1 | mulu0 | tt_025 | 592 | 0.25 | 0.15 |
| hd | xnor2_1 | mulu0 | tt_100 | 560 | 0.21 | 0.10 |
| hd | xnor2_1 | mulu0 | tt_125 | 580 | 0.22 | 0.14 |
| hd | xnor2_1 | delvto | tt_m40 | 544 | 0.29 | 0.10 |
| hd | xnor2_1 | delvto | tt_025 | 592 | 0.25 | 0.15 |
| hd | xnor2_1 | delvto | tt_100 | 560 | 0.21 | 0.10 |
| hd | xnor2_1 | delvto | tt_125 | 580 | 0.23 | 0.15 |
| hd | xnor2_1 | idmult | tt_m40 | 544 | 0.29 | 0.11 |
| hd | xnor2_1 | idmult | tt_025 | 592 | 0.24 | 0.15 |
| hd | xnor2_1 | idmult | tt_100 | 560 | 0.21 | 0.10 |
| hd | xnor2_1 | idmult | tt_125 | 580 | 0.22 | 0.13 |
| hd | a2bb2oi_1 | mulu0 | tt_m40 | 380 | 0.26 | 0.20 |
| hd | a2bb2oi_1 | mulu0 | tt_025 | 396 | 0.25 | 0.20 |
| hd | a2bb2oi_1 | mulu0 | tt_100 | 410 | 0.34 | 0.27 |
| hd | a2bb2oi_1 | mulu0 | tt_125 | 400 | 0.35 | 0.24 |
| hd | a2bb2oi_1 | delvto | tt_m40 | 380 | 0.31 | 0.18 |
| hd | a2bb2oi_1 | delvto | tt_025 | 396 | 0.26 | 0.21 |
| hd | a2bb2oi_1 | delvto | tt_100 | 410 | 0.33 | 0.27 |
| hd | a2bb2oi_1 | delvto | tt_125 | 400 | 0.36 | 0.23 |
| hd | a2bb2oi_1 | idmult | tt_m40 | 380 | 0.26 | 0.19 |
| hd | a2bb2oi_1 | idmult | tt_025 | 396 | 0.25 | 0.20 |
| hd | a2bb2oi_1 | idmult | tt_100 | 410 | 0.34 | 0.26 |
| hd | a2bb2oi_1 | idmult | tt_125 | 400 | 0.35 | 0.23 |
| hd | mux2i_1 | mulu0 | tt_m40 | 578 | 0.29 | 0.20 |
| hd | mux2i_1 | mulu0 | tt_025 | 616 | 0.27 | 0.24 |
| hd | mux2i_1 | mulu0 | tt_100 | 602 | 0.28 | 0.21 |
| hd | mux2i_1 | mulu0 | tt_125 | 572 | 0.24 | 0.13 |
| hd | mux2i_1 | delvto | tt_m40 | 578 | 0.30 | 0.19 |
| hd | mux2i_1 | delvto | tt_025 | 616 | 0.30 | 0.24 |
| hd | mux2i_1 | delvto | tt_100 | 602 | 0.28 | 0.19 |
| hd | mux2i_1 | delvto | tt_125 | 572 | 0.24 | 0.14 |
| hd | mux2i_1 | idmult | tt_m40 | 578 | 0.29 | 0.19 |
| hd | mux2i_1 | idmult | tt_025 | 616 | 0.27 | 0.24 |
| hd | mux2i_1 | idmult | tt_100 | 602 | 0.29 | 0.19 |
| hd | mux2i_1 | idmult | tt_125 | 572 | 0.24 | 0.13 |
| hdll | inv_8 | mulu0 | tt_m40 | 374 | 0.26 | 0.17 |
| hdll | inv_8 | mulu0 | tt_025 | 422 | 0.28 | 0.17 |
| hdll | inv_8 | mulu0 | tt_100 | 400 | 0.28 | 0.15 |
| hdll | inv_8 | mulu0 | tt_125 | 388 | 0.29 | 0.21 |
| hdll | inv_8 | delvto | tt_m40 | 374 | 0.26 | 0.14 |
| hdll | inv_8 | delvto | tt_025 | 422 | 0.28 | 0.17 |
| hdll | inv_8 | delvto | tt_100 | 400 | 0.28 | 0.15 |
| hdll | inv_8 | delvto | tt_125 | 388 | 0.28 | 0.20 |
| hdll | inv_8 | idmult | tt_m40 | 374 | 0.26 | 0.18 |
| hdll | inv_8 | idmult | tt_025 | 422 | 0.27 | 0.17 |
| hdll | inv_8 | idmult | tt_100 | 400 | 0.28 | 0.15 |
| hdll | inv_8 | idmult | tt_125 | 388 | 0.28 | 0.21 |
| hdll | xnor2_1 | mulu0 | tt_m40 | 440 | 0.26 | 0.15 |
| hdll | xnor2_1 | mulu0 | tt_025 | 488 | 0.32 | 0.12 |
| hdll | xnor2_1 | mulu0 | tt_100 | 452 | 0.25 | 0.15 |
| hdll | xnor2_1 | mulu0 | tt_125 | 448 | 0.33 | 0.15 |
| hdll | xnor2_1 | delvto | tt_m40 | 440 | 0.26 | 0.15 |
| hdll | xnor2_1 | delvto | tt_025 | 488 | 0.32 | 0.12 |
| hdll | xnor2_1 | delvto | tt_100 | 452 | 0.25 | 0.15 |
| hdll | xnor2_1 | delvto | tt_125 | 448 | 0.33 | 0.15 |
| hdll | xnor2_1 | idmult | tt_m40 | 440 | 0.26 | 0.13 |
| hdll | xnor2_1 | idmult | tt_025 | 488 | 0.32 | 0.12 |
| hdll | xnor2_1 | idmult | tt_100 | 452 | 0.25 | 0.15 |
| hdll | xnor2_1 | idmult | tt_125 | 448 | 0.33 | 0.15 |
| hdll | a2bb2oi_1 | mulu0 | tt_m40 | 294 | 0.23 | 0.17 |
| hdll | a2bb2oi_1 | mulu0 | tt_025 | 326 | 0.23 | 0.13 |
| hdll | a2bb2oi_1 | mulu0 | tt_100 | 324 | 0.34 | 0.23 |
| hdll | a2bb2oi_1 | mulu0 | tt_125 | 314 | 0.31 | 0.20 |
| hdll | a2bb2oi_1 | delvto | tt_m40 | 294 | 0.23 | 0.14 |
| hdll | a2bb2oi_1 | delvto | tt_025 | 326 | 0.24 | 0.12 |
| hdll | a2bb2oi_1 | delvto | tt_100 | 324 | 0.33 | 0.23 |
| hdll | a2bb2oi_1 | delvto | tt_125 | 314 | 0.31 | 0.19 |
| hdll | a2bb2oi_1 | idmult | tt_m40 | 294 | 0.23 | 0.17 |
| hdll | a2bb2oi_1 | idmult | tt_025 | 326 | 0.23 | 0.13 |
| hdll | a2bb2oi_1 | idmult | tt_100 | 324 | 0.33 | 0.22 |
| hdll | a2bb2oi_1 | idmult | tt_125 | 314 | 0.31 | 0.19 |
| hdll | mux2i_1 | mulu0 | tt_m40 | 452 | 0.27 | 0.12 |
| hdll | mux2i_1 | mulu0 | tt_025 | 488 | 0.24 | 0.16 |
| hdll | mux2i_1 | mulu0 | tt_100 | 476 | 0.28 | 0.22 |
| hdll | mux2i_1 | mulu0 | tt_125 | 464 | 0.27 | 0.23 |
| hdll | mux2i_1 | delvto | tt_m40 | 452 | 0.27 | 0.12 |
| hdll | mux2i_1 | delvto | tt_025 | 488 | 0.25 | 0.16 |
| hdll | mux2i_1 | delvto | tt_100 | 476 | 0.28 | 0.24 |
| hdll | mux2i_1 | delvto | tt_125 | 464 | 0.27 | 0.24 |
| hdll | mux2i_1 | idmult | tt_m40 | 452 | 0.27 | 0.12 |
| hdll | mux2i_1 | idmult | tt_025 | 488 | 0.24 | 0.15 |
| hdll | mux2i_1 | idmult | tt_100 | 476 | 0.27 | 0.22 |
| hdll | mux2i_1 | idmult | tt_125 | 464 | 0.27 | 0.24 |
