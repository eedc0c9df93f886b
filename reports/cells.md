# Gate cells

Written by `mostrain summary` at commit 385f943 with local changes from the tables under build/ and the sign-off reports of `signoff/hd.toml` and `signoff/hdll.toml` there.
The kit median is the median relative error of the cell's delay and slew entries against the kit's own tables, from `signoff`'s reference table. The largest arc error is the largest relative difference between a table figure and `signoff`'s own ngspice runs over every arc item of the four corners: a delay against the slowest side state that `signoff` ran, a slew against the range of the side states' slews.

| library | cell | kit median tt_025 % | kit median tt_100 % | largest arc error | transients per entry | job time |
|---|---|---:|---:|---|---:|---:|
| hd | inv_8 | 5.28 | 5.70 | 0.93 % (2.08 ps, sky130_fd_sc_hd__inv_8/tt_m40/slew/A-Y/rise/between) | 1.38 to 1.42 | 135 s |
| hd | xnor2_1 | 1.74 | 1.72 | 0.68 % (0.33 ps, sky130_fd_sc_hd__xnor2_1/tt_m40/delay/B-Y~neg/fall/between) | 1.31 to 1.35 | 222 s |
| hd | a2bb2oi_1 | 6.38 | 5.85 | 0.91 % (4.08 ps, sky130_fd_sc_hd__a2bb2oi_1/tt_125/delay/B2-Y/rise/between) | 1.57 to 1.58 | 208 s |
| hd | mux2i_1 | 4.68 | 4.57 | 0.83 % (1.80 ps, sky130_fd_sc_hd__mux2i_1/tt_125/slew/A0-Y/rise/between) | 1.42 to 1.45 | 301 s |
| hd | einvp_2 | 13.42 | 15.95 | 86.11 % (70.10 ps, sky130_fd_sc_hd__einvp_2/tt_125/delay/TE-Z~pos/fall/between) | 1.42 to 1.53 | 348 s |
| hd | dfrtp_1 | 3.24 | 3.57 | 1.41 % (0.49 ps, sky130_fd_sc_hd__dfrtp_1/tt_025/slew/CLK-Q/fall/between) | 1.54 to 1.60 | 7190 s |
| hdll | inv_8 | 5.84 | no kit table | 0.96 % (3.95 ps, sky130_fd_sc_hdll__inv_8/tt_025/delay/A-Y/rise/between) | 1.40 to 1.43 | 128 s |
| hdll | xnor2_1 | 2.30 | no kit table | 1.19 % (0.98 ps, sky130_fd_sc_hdll__xnor2_1/tt_125/delay/B-Y~neg/fall/between) | 1.32 to 1.35 | 177 s |
| hdll | a2bb2oi_1 | 8.37 | no kit table | 1.40 % (0.85 ps, sky130_fd_sc_hdll__a2bb2oi_1/tt_100/slew/A1_N-Y/fall/between) | 1.54 to 1.59 | 216 s |
| hdll | mux2i_1 | 5.77 | no kit table | 0.87 % (1.09 ps, sky130_fd_sc_hdll__mux2i_1/tt_025/delay/A1-Y/fall/between) | 1.40 to 1.44 | 196 s |
| hdll | einvp_2 | 13.95 | no kit table | 104.57 % (81.60 ps, sky130_fd_sc_hdll__einvp_2/tt_025/delay/A-Z/fall) | 1.34 to 1.54 | 269 s |
| hdll | dfrtp_1 | 3.74 | no kit table | 1.07 % (5.60 ps, sky130_fd_sc_hdll__dfrtp_1/tt_125/delay/CLK-Q/fall/between) | 1.64 to 1.73 | 5340 s |

Constraints against the kit's tables, from the same reference table. `signoff`'s median is its own relative figure over the library's constraints at that corner. The differences are the table less the kit's, in ps, since a constraint near zero gives no useful relative error.

| library | cell | corner | entries | signoff's median % | median difference | largest difference | at |
|---|---|---|---:|---:|---:|---:|---|
| hd | dfrtp_1 | tt_025 | 616 | 13.82 | 19.3 ps | -2062.3 ps | CLK-CLK min_pulse_width rise_constraint 7 |
| hd | dfrtp_1 | tt_100 | 630 | 13.82 | 18.4 ps | -2090.6 ps | CLK-CLK min_pulse_width rise_constraint 6 |
| hdll | dfrtp_1 | tt_025 | 498 | 11.22 | 16.2 ps | -1465.4 ps | CLK-CLK min_pulse_width rise_constraint 7 |

Disable tables against the kit's, which `signoff`'s reference table leaves out. Each nominal written table is read at the kit's index values and compared with the kit's figure there. Both tables are flat in load, so the kit's load index, which holds the output's own capacitance, is read as it stands. The largest difference is the table less the kit's.

| library | cell | corner | arc | entries | median difference | median difference % | largest difference | at |
|---|---|---|---|---:|---:|---:|---:|---|
| hd | einvp_2 | tt_025 | TE to Z rise | 49 | 5.1 ps | 26.3 | -15.0 ps | slew 1500 ps, load 137.9 fF |
| hd | einvp_2 | tt_025 | TE to Z fall | 49 | 12.3 ps | 11.9 | +84.5 ps | slew 1500 ps, load 137.9 fF |
| hd | einvp_2 | tt_100 | TE to Z rise | 49 | 3.2 ps | 12.6 | -14.6 ps | slew 1500 ps, load 143.5 fF |
| hd | einvp_2 | tt_100 | TE to Z fall | 49 | 10.4 ps | 9.4 | +71.5 ps | slew 1500 ps, load 3.043 fF |
| hdll | einvp_2 | tt_025 | TE to Z rise | 49 | 4.4 ps | 25.6 | -16.4 ps | slew 1500 ps, load 9.372 fF |
| hdll | einvp_2 | tt_025 | TE to Z fall | 49 | 21.4 ps | 18.8 | +111.3 ps | slew 1500 ps, load 3.064 fF |

A job is one corner of a cell, whose session loads the models. The time of a cell is the sum of its four jobs with their loads.

The checks are the centres and edge middles that the grid ran, judged on the written table. The largest check is the largest miss as a share of the arc bound, and off estimate is the largest difference between a check and the miss that second differences estimated for it, in the same share.

| library | cell | corner | grid | transients | entries | per entry | screening | centres | edges | centres estimated | seconds | checks | largest check | off estimate | kept side states |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| hd | inv_8 | tt_m40 | A rise 11 x 13, A fall 16 x 21 | 696 | 479 | 1.42 | 0 | 195 | 0 | 225 | 22.0 | 390 | 0.40 | 0.31 | one state per group |
| hd | inv_8 | tt_025 | A rise 12 x 13, A fall 17 x 23 | 771 | 547 | 1.38 | 0 | 202 | 0 | 282 | 25.2 | 404 | 0.24 | 0.16 | one state per group |
| hd | inv_8 | tt_100 | A rise 13 x 13, A fall 15 x 21 | 700 | 484 | 1.41 | 0 | 194 | 0 | 230 | 22.4 | 388 | 0.32 | 0.18 | one state per group |
| hd | inv_8 | tt_125 | A rise 13 x 13, A fall 15 x 21 | 698 | 484 | 1.41 | 0 | 192 | 0 | 232 | 64.4 | 384 | 0.29 | 0.16 | one state per group |
| hd | xnor2_1 | tt_m40 | A rise 10 x 8, A fall 12 x 10, B rise 11 x 8, B fall 14 x 10 | 1218 | 856 | 1.35 | 0 | 272 | 0 | 213 | 35.0 | 544 | 0.29 | 0.11 | one state per group |
| hd | xnor2_1 | tt_025 | A rise 10 x 8, A fall 12 x 10, B rise 11 x 9, B fall 14 x 12 | 1320 | 934 | 1.34 | 0 | 296 | 0 | 237 | 37.6 | 592 | 0.24 | 0.16 | one state per group |
| hd | xnor2_1 | tt_100 | A rise 11 x 8, A fall 12 x 10, B rise 12 x 10, B fall 14 x 12 | 1362 | 992 | 1.31 | 0 | 280 | 0 | 271 | 113.5 | 560 | 0.21 | 0.12 | one state per group |
| hd | xnor2_1 | tt_125 | A rise 11 x 8, A fall 12 x 10, B rise 12 x 9, B fall 13 x 12 | 1324 | 944 | 1.33 | 0 | 290 | 0 | 244 | 34.1 | 580 | 0.22 | 0.13 | one state per group |
| hd | a2bb2oi_1 | tt_m40 | A1_N rise 9 x 5, A1_N fall 7 x 7, A2_N rise 9 x 5, A2_N fall 10 x 7, B1 rise 9 x 8, B1 fall 12 x 10, B2 rise 10 x 8, B2 fall 13 x 10 | 1173 | 611 | 1.58 | 120 | 190 | 0 | 290 | 30.9 | 380 | 0.26 | 0.21 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_025 | A1_N rise 10 x 5, A1_N fall 9 x 7, A2_N rise 10 x 5, A2_N fall 10 x 7, B1 rise 9 x 8, B1 fall 12 x 10, B2 rise 10 x 8, B2 fall 13 x 10 | 1205 | 635 | 1.57 | 120 | 198 | 0 | 302 | 106.8 | 396 | 0.26 | 0.21 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_100 | A1_N rise 10 x 5, A1_N fall 8 x 7, A2_N rise 10 x 5, A2_N fall 10 x 7, B1 rise 10 x 7, B1 fall 12 x 10, B2 rise 10 x 9, B2 fall 13 x 10 | 1211 | 636 | 1.58 | 120 | 205 | 0 | 296 | 33.8 | 410 | 0.36 | 0.21 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | a2bb2oi_1 | tt_125 | A1_N rise 10 x 5, A1_N fall 8 x 7, A2_N rise 10 x 5, A2_N fall 10 x 7, B1 rise 10 x 7, B1 fall 12 x 10, B2 rise 10 x 9, B2 fall 13 x 10 | 1206 | 636 | 1.57 | 120 | 200 | 0 | 301 | 34.1 | 400 | 0.32 | 0.18 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hd | mux2i_1 | tt_m40 | A0 rise 10 x 8, A0 fall 13 x 10, A1 rise 10 x 8, A1 fall 13 x 10, S rise 9 x 8, S fall 12 x 10 | 1255 | 804 | 1.44 | 40 | 289 | 0 | 269 | 50.3 | 578 | 0.29 | 0.20 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_025 | A0 rise 10 x 9, A0 fall 13 x 10, A1 rise 10 x 9, A1 fall 13 x 10, S rise 10 x 7, S fall 12 x 10 | 1290 | 820 | 1.45 | 40 | 308 | 0 | 268 | 151.5 | 616 | 0.27 | 0.23 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_100 | A0 rise 11 x 9, A0 fall 13 x 10, A1 rise 10 x 9, A1 fall 13 x 10, S rise 9 x 7, S fall 12 x 10 | 1278 | 815 | 1.45 | 40 | 301 | 0 | 277 | 50.9 | 602 | 0.28 | 0.20 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | mux2i_1 | tt_125 | A0 rise 11 x 9, A0 fall 13 x 10, A1 rise 11 x 9, A1 fall 13 x 10, S rise 10 x 7, S fall 12 x 10 | 1286 | 838 | 1.42 | 40 | 286 | 0 | 303 | 46.9 | 572 | 0.24 | 0.14 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hd | einvp_2 | tt_m40 | A rise 11 x 10, A fall 16 x 17, TE rise 11 x 6, TE fall 16 x 16 | 1620 | 1026 | 1.53 | 0 | 528 | 0 | 195 | 45.6 | 938 | 0.43 | 0.37 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hd | einvp_2 | tt_025 | A rise 13 x 11, A fall 17 x 16, TE rise 16 x 11, TE fall 17 x 17 | 1966 | 1345 | 1.43 | 0 | 523 | 32 | 474 | 185.5 | 715 | 0.33 | 0.26 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hd | einvp_2 | tt_100 | A rise 15 x 14, A fall 15 x 16, TE rise 15 x 7, TE fall 17 x 20 | 2027 | 1340 | 1.48 | 0 | 583 | 38 | 415 | 58.4 | 924 | 0.45 | 0.37 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hd | einvp_2 | tt_125 | A rise 17 x 14, A fall 15 x 16, TE rise 15 x 7, TE fall 17 x 21 | 2039 | 1402 | 1.42 | 0 | 551 | 20 | 515 | 57.7 | 752 | 0.36 | 0.27 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hd | dfrtp_1 | tt_m40 | CLK rise 8 x 5, CLK fall 8 x 8, RESET_B fall 10 x 12 | 10537 | 224 | 1.54 | 20 | 49 | 0 | 127 | 1278.9 | 98 | 0.19 | 0.14 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&D |
| hd | dfrtp_1 | tt_025 | CLK rise 8 x 5, CLK fall 8 x 8, RESET_B fall 10 x 11 | 10007 | 214 | 1.60 | 20 | 54 | 0 | 113 | 2914.7 | 108 | 0.24 | 0.17 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&D |
| hd | dfrtp_1 | tt_100 | CLK rise 8 x 6, CLK fall 8 x 8, RESET_B fall 9 x 11 | 10267 | 211 | 1.59 | 20 | 55 | 0 | 109 | 1516.5 | 110 | 0.24 | 0.24 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&D |
| hd | dfrtp_1 | tt_125 | CLK rise 8 x 7, CLK fall 8 x 8, RESET_B fall 9 x 11 | 10275 | 219 | 1.55 | 20 | 49 | 0 | 122 | 1475.4 | 98 | 0.24 | 0.22 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&D |
| hdll | inv_8 | tt_m40 | A rise 11 x 13, A fall 16 x 18 | 632 | 431 | 1.43 | 0 | 179 | 0 | 196 | 20.0 | 358 | 0.26 | 0.21 | one state per group |
| hdll | inv_8 | tt_025 | A rise 11 x 13, A fall 16 x 20 | 671 | 463 | 1.42 | 0 | 186 | 0 | 219 | 22.0 | 372 | 0.27 | 0.19 | one state per group |
| hdll | inv_8 | tt_100 | A rise 15 x 13, A fall 15 x 18 | 679 | 465 | 1.43 | 0 | 192 | 0 | 214 | 20.8 | 384 | 0.28 | 0.15 | one state per group |
| hdll | inv_8 | tt_125 | A rise 15 x 13, A fall 16 x 18 | 693 | 483 | 1.40 | 0 | 188 | 0 | 235 | 63.4 | 376 | 0.27 | 0.20 | one state per group |
| hdll | xnor2_1 | tt_m40 | A rise 9 x 7, A fall 12 x 9, B rise 11 x 8, B fall 12 x 10 | 1068 | 758 | 1.32 | 0 | 220 | 0 | 195 | 28.4 | 440 | 0.26 | 0.13 | one state per group |
| hdll | xnor2_1 | tt_025 | A rise 10 x 7, A fall 12 x 9, B rise 11 x 8, B fall 12 x 10 | 1106 | 772 | 1.35 | 0 | 244 | 0 | 189 | 29.0 | 488 | 0.32 | 0.13 | one state per group |
| hdll | xnor2_1 | tt_100 | A rise 10 x 7, A fall 12 x 9, B rise 11 x 8, B fall 13 x 10 | 1108 | 792 | 1.32 | 0 | 226 | 0 | 207 | 91.6 | 452 | 0.25 | 0.15 | one state per group |
| hdll | xnor2_1 | tt_125 | A rise 9 x 7, A fall 12 x 9, B rise 11 x 8, B fall 12 x 10 | 1072 | 758 | 1.33 | 0 | 224 | 0 | 193 | 27.1 | 448 | 0.32 | 0.15 | one state per group |
| hdll | a2bb2oi_1 | tt_m40 | A1_N rise 8 x 5, A1_N fall 8 x 7, A2_N rise 8 x 5, A2_N fall 11 x 7, B1 rise 9 x 7, B1 fall 12 x 9, B2 rise 10 x 7, B2 fall 13 x 9 | 1090 | 571 | 1.54 | 120 | 147 | 0 | 297 | 33.8 | 294 | 0.22 | 0.20 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_025 | A1_N rise 8 x 5, A1_N fall 8 x 7, A2_N rise 8 x 5, A2_N fall 11 x 7, B1 rise 9 x 7, B1 fall 12 x 9, B2 rise 10 x 7, B2 fall 12 x 9 | 1097 | 562 | 1.58 | 120 | 163 | 0 | 273 | 108.6 | 326 | 0.23 | 0.11 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall !A1_N&A2_N&B2; B2 rise A1_N&!A2_N&B1; B2 fall !A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_100 | A1_N rise 9 x 5, A1_N fall 7 x 7, A2_N rise 8 x 5, A2_N fall 10 x 7, B1 rise 9 x 7, B1 fall 12 x 9, B2 rise 10 x 7, B2 fall 12 x 9 | 1087 | 553 | 1.59 | 120 | 162 | 0 | 266 | 34.5 | 324 | 0.30 | 0.22 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | a2bb2oi_1 | tt_125 | A1_N rise 9 x 5, A1_N fall 7 x 7, A2_N rise 8 x 5, A2_N fall 10 x 7, B1 rise 9 x 7, B1 fall 12 x 9, B2 rise 10 x 7, B2 fall 12 x 9 | 1082 | 553 | 1.58 | 120 | 157 | 0 | 271 | 37.7 | 314 | 0.23 | 0.17 | A1_N rise !A2_N&!B1&B2; A1_N fall !A2_N&!B1&B2; A2_N rise !A1_N&!B1&B2; A2_N fall !A1_N&!B1&B2; B1 rise !A1_N&A2_N&B2; B1 fall A1_N&A2_N&B2; B2 rise !A1_N&A2_N&B1; B2 fall A1_N&A2_N&B1 |
| hdll | mux2i_1 | tt_m40 | A0 rise 10 x 8, A0 fall 13 x 9, A1 rise 10 x 8, A1 fall 13 x 9, S rise 9 x 7, S fall 12 x 8 | 1100 | 712 | 1.40 | 40 | 226 | 0 | 263 | 33.2 | 452 | 0.27 | 0.12 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_025 | A0 rise 10 x 8, A0 fall 13 x 9, A1 rise 10 x 8, A1 fall 13 x 9, S rise 9 x 7, S fall 12 x 9 | 1142 | 736 | 1.42 | 40 | 244 | 0 | 257 | 100.8 | 488 | 0.24 | 0.14 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_100 | A0 rise 9 x 8, A0 fall 12 x 9, A1 rise 10 x 8, A1 fall 12 x 9, S rise 9 x 7, S fall 12 x 8 | 1086 | 686 | 1.44 | 40 | 238 | 0 | 226 | 30.3 | 476 | 0.27 | 0.21 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | mux2i_1 | tt_125 | A0 rise 9 x 8, A0 fall 12 x 9, A1 rise 10 x 8, A1 fall 12 x 9, S rise 9 x 7, S fall 12 x 8 | 1080 | 686 | 1.43 | 40 | 232 | 0 | 231 | 30.1 | 464 | 0.26 | 0.23 | A0 rise A1&!S; A0 fall !A1&!S; A1 rise A0&S; A1 fall !A0&S |
| hdll | einvp_2 | tt_m40 | A rise 14 x 10, A fall 16 x 16, TE rise 13 x 9, TE fall 15 x 13 | 1620 | 1020 | 1.54 | 0 | 506 | 26 | 324 | 49.5 | 724 | 0.50 | 0.42 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hdll | einvp_2 | tt_025 | A rise 14 x 10, A fall 16 x 15, TE rise 16 x 5, TE fall 16 x 15 | 1493 | 1020 | 1.42 | 0 | 371 | 36 | 387 | 136.3 | 499 | 0.28 | 0.24 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hdll | einvp_2 | tt_100 | A rise 15 x 12, A fall 15 x 14, TE rise 14 x 5, TE fall 16 x 15 | 1495 | 1010 | 1.43 | 0 | 419 | 0 | 361 | 41.7 | 564 | 0.37 | 0.26 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hdll | einvp_2 | tt_125 | A rise 15 x 13, A fall 15 x 14, TE rise 15 x 5, TE fall 16 x 15 | 1434 | 1035 | 1.34 | 0 | 333 | 0 | 378 | 40.3 | 571 | 0.34 | 0.28 | TE enable rise !A; TE enable fall A; TE disable rise A; TE disable fall !A |
| hdll | dfrtp_1 | tt_m40 | CLK rise 7 x 5, CLK fall 6 x 8, RESET_B fall 9 x 10 | 8715 | 173 | 1.69 | 20 | 47 | 0 | 84 | 966.0 | 94 | 0.26 | 0.11 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&!D |
| hdll | dfrtp_1 | tt_025 | CLK rise 7 x 5, CLK fall 6 x 8, RESET_B fall 9 x 10 | 8588 | 173 | 1.73 | 20 | 48 | 0 | 83 | 2616.6 | 96 | 0.28 | 0.14 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&D |
| hdll | dfrtp_1 | tt_100 | CLK rise 7 x 5, CLK fall 6 x 8, RESET_B fall 10 x 11 | 8452 | 193 | 1.64 | 20 | 58 | 0 | 91 | 894.5 | 116 | 0.27 | 0.18 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&D |
| hdll | dfrtp_1 | tt_125 | CLK rise 7 x 5, CLK fall 6 x 8, RESET_B fall 10 x 10 | 8263 | 183 | 1.68 | 20 | 58 | 0 | 82 | 856.1 | 116 | 0.27 | 0.19 | CLK rising_edge rise D&RESET_B; CLK rising_edge fall !D&RESET_B; RESET_B clear fall !CLK&D |

The hooks run in the jobs of nominal, on its points, and each judges its own tables at the same checks.

| library | cell | hook | corner | checks | largest check | off estimate |
|---|---|---|---|---:|---:|---:|
| hd | inv_8 | mulu0 | tt_m40 | 390 | 0.40 | 0.32 |
| hd | inv_8 | mulu0 | tt_025 | 404 | 0.23 | 0.16 |
| hd | inv_8 | mulu0 | tt_100 | 388 | 0.33 | 0.18 |
| hd | inv_8 | mulu0 | tt_125 | 384 | 0.31 | 0.16 |
| hd | inv_8 | delvto | tt_m40 | 390 | 0.40 | 0.31 |
| hd | inv_8 | delvto | tt_025 | 404 | 0.23 | 0.13 |
| hd | inv_8 | delvto | tt_100 | 388 | 0.34 | 0.18 |
| hd | inv_8 | delvto | tt_125 | 384 | 0.32 | 0.16 |
| hd | inv_8 | idmult | tt_m40 | 390 | 0.40 | 0.31 |
| hd | inv_8 | idmult | tt_025 | 404 | 0.24 | 0.16 |
| hd | inv_8 | idmult | tt_100 | 388 | 0.33 | 0.18 |
| hd | inv_8 | idmult | tt_125 | 384 | 0.30 | 0.16 |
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
| hd | einvp_2 | mulu0 | tt_m40 | 938 | 0.43 | 0.37 |
| hd | einvp_2 | mulu0 | tt_025 | 715 | 0.33 | 0.25 |
| hd | einvp_2 | mulu0 | tt_100 | 924 | 0.42 | 0.35 |
| hd | einvp_2 | mulu0 | tt_125 | 752 | 0.33 | 0.26 |
| hd | einvp_2 | delvto | tt_m40 | 938 | 0.43 | 0.37 |
| hd | einvp_2 | delvto | tt_025 | 715 | 0.33 | 0.25 |
| hd | einvp_2 | delvto | tt_100 | 924 | 0.43 | 0.36 |
| hd | einvp_2 | delvto | tt_125 | 752 | 0.35 | 0.26 |
| hd | einvp_2 | idmult | tt_m40 | 938 | 0.43 | 0.37 |
| hd | einvp_2 | idmult | tt_025 | 715 | 0.33 | 0.26 |
| hd | einvp_2 | idmult | tt_100 | 924 | 0.42 | 0.35 |
| hd | einvp_2 | idmult | tt_125 | 752 | 0.33 | 0.26 |
| hd | dfrtp_1 | mulu0 | tt_m40 | 98 | 0.19 | 0.14 |
| hd | dfrtp_1 | mulu0 | tt_025 | 108 | 0.24 | 0.16 |
| hd | dfrtp_1 | mulu0 | tt_100 | 112 | 0.25 | 0.21 |
| hd | dfrtp_1 | mulu0 | tt_125 | 100 | 0.24 | 0.22 |
| hd | dfrtp_1 | delvto | tt_m40 | 98 | 0.18 | 0.14 |
| hd | dfrtp_1 | delvto | tt_025 | 108 | 0.24 | 0.15 |
| hd | dfrtp_1 | delvto | tt_100 | 112 | 0.25 | 0.21 |
| hd | dfrtp_1 | delvto | tt_125 | 100 | 0.25 | 0.22 |
| hd | dfrtp_1 | idmult | tt_m40 | 98 | 0.19 | 0.14 |
| hd | dfrtp_1 | idmult | tt_025 | 108 | 0.24 | 0.16 |
| hd | dfrtp_1 | idmult | tt_100 | 112 | 0.24 | 0.21 |
| hd | dfrtp_1 | idmult | tt_125 | 100 | 0.24 | 0.22 |
| hdll | inv_8 | mulu0 | tt_m40 | 358 | 0.26 | 0.17 |
| hdll | inv_8 | mulu0 | tt_025 | 372 | 0.27 | 0.19 |
| hdll | inv_8 | mulu0 | tt_100 | 384 | 0.28 | 0.16 |
| hdll | inv_8 | mulu0 | tt_125 | 376 | 0.29 | 0.21 |
| hdll | inv_8 | delvto | tt_m40 | 358 | 0.27 | 0.14 |
| hdll | inv_8 | delvto | tt_025 | 372 | 0.28 | 0.18 |
| hdll | inv_8 | delvto | tt_100 | 384 | 0.28 | 0.16 |
| hdll | inv_8 | delvto | tt_125 | 376 | 0.28 | 0.20 |
| hdll | inv_8 | idmult | tt_m40 | 358 | 0.26 | 0.18 |
| hdll | inv_8 | idmult | tt_025 | 372 | 0.26 | 0.19 |
| hdll | inv_8 | idmult | tt_100 | 384 | 0.28 | 0.15 |
| hdll | inv_8 | idmult | tt_125 | 376 | 0.28 | 0.21 |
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
| hdll | einvp_2 | mulu0 | tt_m40 | 724 | 0.50 | 0.42 |
| hdll | einvp_2 | mulu0 | tt_025 | 499 | 0.28 | 0.25 |
| hdll | einvp_2 | mulu0 | tt_100 | 564 | 0.35 | 0.26 |
| hdll | einvp_2 | mulu0 | tt_125 | 571 | 0.34 | 0.28 |
| hdll | einvp_2 | delvto | tt_m40 | 724 | 0.49 | 0.41 |
| hdll | einvp_2 | delvto | tt_025 | 499 | 0.29 | 0.25 |
| hdll | einvp_2 | delvto | tt_100 | 564 | 0.35 | 0.26 |
| hdll | einvp_2 | delvto | tt_125 | 571 | 0.34 | 0.27 |
| hdll | einvp_2 | idmult | tt_m40 | 724 | 0.50 | 0.42 |
| hdll | einvp_2 | idmult | tt_025 | 499 | 0.29 | 0.25 |
| hdll | einvp_2 | idmult | tt_100 | 564 | 0.35 | 0.26 |
| hdll | einvp_2 | idmult | tt_125 | 571 | 0.34 | 0.28 |
| hdll | dfrtp_1 | mulu0 | tt_m40 | 94 | 0.26 | 0.11 |
| hdll | dfrtp_1 | mulu0 | tt_025 | 96 | 0.27 | 0.13 |
| hdll | dfrtp_1 | mulu0 | tt_100 | 114 | 0.27 | 0.17 |
| hdll | dfrtp_1 | mulu0 | tt_125 | 112 | 0.27 | 0.18 |
| hdll | dfrtp_1 | delvto | tt_m40 | 94 | 0.26 | 0.10 |
| hdll | dfrtp_1 | delvto | tt_025 | 96 | 0.27 | 0.13 |
| hdll | dfrtp_1 | delvto | tt_100 | 114 | 0.27 | 0.17 |
| hdll | dfrtp_1 | delvto | tt_125 | 112 | 0.27 | 0.18 |
| hdll | dfrtp_1 | idmult | tt_m40 | 94 | 0.26 | 0.11 |
| hdll | dfrtp_1 | idmult | tt_025 | 96 | 0.28 | 0.13 |
| hdll | dfrtp_1 | idmult | tt_100 | 114 | 0.27 | 0.17 |
| hdll | dfrtp_1 | idmult | tt_125 | 112 | 0.27 | 0.18 |
