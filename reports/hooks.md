# Delay derate by hook

Delay change of each hook against nominal, hooked over nominal less one, at every table entry of every arc whose nominal delay is 2 ps or more. Nominal and the hook share their index values, so every change is the ratio of two runs at the same point. Written by `mostrain report` from the tables of the build at commit 33f402d; the figures per arc are in build/report/arcs.md.

| library | cell | hook | corner | rise median % | rise least % | rise greatest % | fall median % | fall least % | fall greatest % | entries |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| hd | inv_8 | mulu0 | tt_m40 | +1.37 | +1.12 | +2.71 | +0.02 | -1.26 | +0.17 | 468 |
| hd | inv_8 | delvto | tt_m40 | +2.57 | +1.67 | +4.77 | -0.02 | -9.22 | +0.09 | 468 |
| hd | inv_8 | idmult | tt_m40 | +1.20 | +0.81 | +2.57 | +0.01 | -0.79 | +0.14 | 468 |
| hd | inv_8 | mulu0 | tt_025 | +1.67 | +1.23 | +2.67 | +0.00 | -7.00 | +0.19 | 531 |
| hd | inv_8 | delvto | tt_025 | +2.33 | +1.49 | +4.58 | -0.05 | -26.34 | +0.04 | 531 |
| hd | inv_8 | idmult | tt_025 | +1.42 | +1.09 | +2.60 | +0.00 | -4.70 | +0.15 | 531 |
| hd | inv_8 | mulu0 | tt_100 | +2.00 | +1.37 | +2.62 | -0.00 | -50.04 | +0.21 | 475 |
| hd | inv_8 | delvto | tt_100 | +1.99 | +1.35 | +4.84 | -0.08 | -109.89 | +0.06 | 475 |
| hd | inv_8 | idmult | tt_100 | +1.67 | +1.24 | +2.65 | -0.00 | -35.05 | +0.17 | 475 |
| hd | inv_8 | mulu0 | tt_125 | +2.05 | +1.39 | +3.06 | -0.01 | -29.21 | +0.21 | 478 |
| hd | inv_8 | delvto | tt_125 | +1.88 | +1.28 | +5.12 | -0.10 | -56.04 | +0.05 | 478 |
| hd | inv_8 | idmult | tt_125 | +1.76 | +1.27 | +2.61 | -0.00 | -20.40 | +0.17 | 478 |
| hd | xnor2_1 | mulu0 | tt_m40 | +1.54 | +0.74 | +3.73 | +0.20 | -0.20 | +3.34 | 856 |
| hd | xnor2_1 | delvto | tt_m40 | +2.00 | +1.05 | +4.48 | +0.20 | -0.42 | +5.77 | 856 |
| hd | xnor2_1 | idmult | tt_m40 | +1.34 | +0.60 | +3.54 | +0.17 | -0.16 | +3.16 | 856 |
| hd | xnor2_1 | mulu0 | tt_025 | +1.58 | +0.45 | +3.61 | +0.17 | -0.49 | +3.10 | 934 |
| hd | xnor2_1 | delvto | tt_025 | +1.73 | -0.97 | +3.60 | +0.12 | -2.45 | +5.88 | 934 |
| hd | xnor2_1 | idmult | tt_025 | +1.36 | +0.39 | +3.55 | +0.15 | -0.32 | +3.00 | 934 |
| hd | xnor2_1 | mulu0 | tt_100 | +1.57 | -0.67 | +3.49 | +0.14 | -2.24 | +3.50 | 992 |
| hd | xnor2_1 | delvto | tt_100 | +1.45 | -3.07 | +2.88 | +0.07 | -5.26 | +5.74 | 992 |
| hd | xnor2_1 | idmult | tt_100 | +1.40 | -0.39 | +3.53 | +0.13 | -1.60 | +2.83 | 992 |
| hd | xnor2_1 | mulu0 | tt_125 | +1.55 | -1.02 | +3.39 | +0.13 | -2.76 | +3.86 | 944 |
| hd | xnor2_1 | delvto | tt_125 | +1.38 | -3.34 | +2.75 | +0.06 | -5.47 | +5.81 | 944 |
| hd | xnor2_1 | idmult | tt_125 | +1.40 | -0.65 | +3.52 | +0.12 | -2.01 | +2.81 | 944 |
| hd | a2bb2oi_1 | mulu0 | tt_m40 | +4.08 | +1.81 | +6.61 | -0.02 | -0.87 | +7.26 | 611 |
| hd | a2bb2oi_1 | delvto | tt_m40 | +5.57 | +1.69 | +8.15 | -0.17 | -2.89 | +9.43 | 611 |
| hd | a2bb2oi_1 | idmult | tt_m40 | +3.49 | +1.29 | +5.75 | -0.01 | -0.76 | +6.31 | 611 |
| hd | a2bb2oi_1 | mulu0 | tt_025 | +4.15 | +1.40 | +6.54 | -0.02 | -1.41 | +7.00 | 635 |
| hd | a2bb2oi_1 | delvto | tt_025 | +4.65 | -0.58 | +9.59 | -0.14 | -5.30 | +10.16 | 635 |
| hd | a2bb2oi_1 | idmult | tt_025 | +3.54 | +1.26 | +5.74 | -0.02 | -0.97 | +6.15 | 635 |
| hd | a2bb2oi_1 | mulu0 | tt_100 | +4.43 | +0.01 | +6.43 | -0.03 | -3.26 | +6.71 | 636 |
| hd | a2bb2oi_1 | delvto | tt_100 | +3.80 | -3.16 | +8.91 | -0.12 | -7.41 | +8.82 | 636 |
| hd | a2bb2oi_1 | idmult | tt_100 | +3.71 | +0.24 | +5.72 | -0.02 | -2.38 | +5.99 | 636 |
| hd | a2bb2oi_1 | mulu0 | tt_125 | +4.41 | -0.51 | +6.39 | -0.03 | -3.94 | +6.62 | 636 |
| hd | a2bb2oi_1 | delvto | tt_125 | +3.56 | -3.64 | +8.62 | -0.12 | -7.64 | +8.50 | 636 |
| hd | a2bb2oi_1 | idmult | tt_125 | +3.78 | -0.15 | +5.72 | -0.02 | -2.90 | +5.94 | 636 |
| hd | mux2i_1 | mulu0 | tt_m40 | +2.39 | +0.87 | +6.21 | -0.01 | -0.92 | +7.02 | 804 |
| hd | mux2i_1 | delvto | tt_m40 | +3.42 | +0.52 | +7.57 | -0.17 | -2.64 | +12.98 | 804 |
| hd | mux2i_1 | idmult | tt_m40 | +1.90 | +0.73 | +5.38 | -0.01 | -0.78 | +6.63 | 804 |
| hd | mux2i_1 | mulu0 | tt_025 | +2.60 | -0.16 | +6.15 | -0.02 | -1.65 | +6.30 | 820 |
| hd | mux2i_1 | delvto | tt_025 | +3.25 | -3.38 | +8.81 | -0.17 | -6.69 | +13.08 | 820 |
| hd | mux2i_1 | idmult | tt_025 | +2.18 | +0.02 | +5.38 | -0.01 | -1.15 | +6.07 | 820 |
| hd | mux2i_1 | mulu0 | tt_100 | +3.53 | -2.45 | +6.06 | -0.03 | -3.46 | +7.19 | 815 |
| hd | mux2i_1 | delvto | tt_100 | +3.55 | -7.25 | +8.40 | -0.16 | -7.96 | +12.07 | 815 |
| hd | mux2i_1 | idmult | tt_100 | +2.92 | -1.63 | +5.38 | -0.02 | -2.53 | +5.50 | 815 |
| hd | mux2i_1 | mulu0 | tt_125 | +2.84 | -3.22 | +6.02 | -0.03 | -3.86 | +7.76 | 838 |
| hd | mux2i_1 | delvto | tt_125 | +2.92 | -7.78 | +8.07 | -0.15 | -7.65 | +11.86 | 838 |
| hd | mux2i_1 | idmult | tt_125 | +2.43 | -2.21 | +5.38 | -0.02 | -2.83 | +5.74 | 838 |
| hd | einvp_2 | mulu0 | tt_m40 | +3.06 | +1.18 | +4.91 | +0.00 | -4.81 | +0.34 | 697 |
| hd | einvp_2 | delvto | tt_m40 | +4.48 | +1.08 | +7.58 | -0.01 | -29.47 | +0.08 | 697 |
| hd | einvp_2 | idmult | tt_m40 | +2.60 | +0.91 | +4.25 | +0.00 | -3.53 | +0.27 | 697 |
| hd | einvp_2 | mulu0 | tt_025 | +3.11 | +0.43 | +4.86 | +0.00 | -10.53 | +0.33 | 862 |
| hd | einvp_2 | delvto | tt_025 | +3.62 | -2.30 | +6.91 | -0.04 | -39.80 | +0.02 | 862 |
| hd | einvp_2 | idmult | tt_025 | +2.65 | +0.38 | +4.24 | -0.00 | -7.29 | +0.29 | 862 |
| hd | einvp_2 | mulu0 | tt_100 | +3.34 | -1.68 | +4.80 | -0.00 | -97.58 | +0.31 | 872 |
| hd | einvp_2 | delvto | tt_100 | +3.37 | -6.23 | +6.91 | -0.06 | -210.73 | +0.01 | 872 |
| hd | einvp_2 | idmult | tt_100 | +2.66 | -1.21 | +4.25 | -0.00 | -71.19 | +0.27 | 872 |
| hd | einvp_2 | mulu0 | tt_125 | +3.44 | -2.45 | +4.78 | -0.00 | -122.60 | +0.31 | 915 |
| hd | einvp_2 | delvto | tt_125 | +3.22 | -6.89 | +7.14 | -0.07 | -229.59 | +0.01 | 915 |
| hd | einvp_2 | idmult | tt_125 | +2.79 | -1.82 | +4.25 | -0.00 | -90.44 | +0.27 | 915 |
| hd | dfrtp_1 | mulu0 | tt_m40 | +3.13 | +1.32 | +9.13 | +0.94 | +0.43 | +3.92 | 204 |
| hd | dfrtp_1 | delvto | tt_m40 | +3.54 | +1.36 | +10.90 | +0.83 | +0.39 | +4.33 | 204 |
| hd | dfrtp_1 | idmult | tt_m40 | +2.79 | +1.14 | +8.69 | +0.89 | +0.38 | +3.66 | 204 |
| hd | dfrtp_1 | mulu0 | tt_025 | +2.95 | +1.18 | +8.93 | +0.86 | +0.42 | +3.62 | 214 |
| hd | dfrtp_1 | delvto | tt_025 | +2.78 | +0.63 | +8.83 | +0.72 | +0.27 | +3.39 | 214 |
| hd | dfrtp_1 | idmult | tt_025 | +2.65 | +1.03 | +8.64 | +0.82 | +0.37 | +3.43 | 214 |
| hd | dfrtp_1 | mulu0 | tt_100 | +3.14 | +0.79 | +8.51 | +0.92 | +0.38 | +3.29 | 211 |
| hd | dfrtp_1 | delvto | tt_100 | +2.31 | -0.35 | +6.90 | +0.63 | +0.20 | +2.58 | 211 |
| hd | dfrtp_1 | idmult | tt_100 | +2.94 | +0.75 | +8.49 | +0.88 | +0.35 | +3.20 | 211 |
| hd | dfrtp_1 | mulu0 | tt_125 | +2.77 | +0.63 | +8.44 | +0.90 | +0.37 | +3.18 | 219 |
| hd | dfrtp_1 | delvto | tt_125 | +1.96 | -0.61 | +6.55 | +0.52 | +0.16 | +2.36 | 219 |
| hd | dfrtp_1 | idmult | tt_125 | +2.60 | +0.62 | +8.55 | +0.87 | +0.34 | +3.14 | 219 |
| hdll | inv_8 | mulu0 | tt_m40 | +1.29 | +0.87 | +2.39 | +0.02 | -1.33 | +0.14 | 428 |
| hdll | inv_8 | delvto | tt_m40 | +2.12 | +1.33 | +3.52 | -0.02 | -17.99 | +0.07 | 428 |
| hdll | inv_8 | idmult | tt_m40 | +1.27 | +0.73 | +2.45 | +0.02 | -1.02 | +0.13 | 428 |
| hdll | inv_8 | mulu0 | tt_025 | +1.37 | +1.02 | +2.44 | +0.01 | -12.32 | +0.17 | 455 |
| hdll | inv_8 | delvto | tt_025 | +2.02 | +1.31 | +3.42 | -0.05 | -58.21 | +0.04 | 455 |
| hdll | inv_8 | idmult | tt_025 | +1.34 | +0.95 | +2.44 | +0.01 | -10.13 | +0.15 | 455 |
| hdll | inv_8 | mulu0 | tt_100 | +1.53 | +1.13 | +2.47 | +0.00 | -30.84 | +0.18 | 458 |
| hdll | inv_8 | delvto | tt_100 | +1.86 | +1.21 | +3.25 | -0.08 | -84.66 | +0.03 | 458 |
| hdll | inv_8 | idmult | tt_100 | +1.46 | +1.07 | +2.45 | +0.00 | -26.10 | +0.16 | 458 |
| hdll | inv_8 | mulu0 | tt_125 | +1.62 | +1.22 | +2.51 | +0.00 | -24.79 | +0.17 | 477 |
| hdll | inv_8 | delvto | tt_125 | +1.82 | +1.25 | +3.27 | -0.08 | -60.46 | +0.05 | 477 |
| hdll | inv_8 | idmult | tt_125 | +1.48 | +1.15 | +2.47 | +0.00 | -21.07 | +0.16 | 477 |
| hdll | xnor2_1 | mulu0 | tt_m40 | +1.35 | +0.59 | +3.06 | +0.19 | -0.18 | +2.86 | 758 |
| hdll | xnor2_1 | delvto | tt_m40 | +1.70 | +0.82 | +3.54 | +0.21 | -0.34 | +3.80 | 758 |
| hdll | xnor2_1 | idmult | tt_m40 | +1.34 | +0.53 | +3.11 | +0.19 | -0.18 | +2.95 | 758 |
| hdll | xnor2_1 | mulu0 | tt_025 | +1.38 | +0.59 | +3.07 | +0.20 | -0.20 | +2.83 | 772 |
| hdll | xnor2_1 | delvto | tt_025 | +1.55 | +0.26 | +3.10 | +0.17 | -0.59 | +3.96 | 772 |
| hdll | xnor2_1 | idmult | tt_025 | +1.35 | +0.53 | +3.06 | +0.19 | -0.20 | +2.86 | 772 |
| hdll | xnor2_1 | mulu0 | tt_100 | +1.40 | +0.24 | +3.09 | +0.20 | -0.49 | +2.74 | 792 |
| hdll | xnor2_1 | delvto | tt_100 | +1.40 | -0.81 | +2.69 | +0.12 | -1.79 | +3.87 | 792 |
| hdll | xnor2_1 | idmult | tt_100 | +1.33 | +0.23 | +3.05 | +0.19 | -0.43 | +2.74 | 792 |
| hdll | xnor2_1 | mulu0 | tt_125 | +1.41 | +0.09 | +3.07 | +0.19 | -0.73 | +2.70 | 758 |
| hdll | xnor2_1 | delvto | tt_125 | +1.36 | -1.08 | +2.55 | +0.11 | -2.16 | +3.83 | 758 |
| hdll | xnor2_1 | idmult | tt_125 | +1.35 | +0.10 | +3.01 | +0.18 | -0.63 | +2.69 | 758 |
| hdll | a2bb2oi_1 | mulu0 | tt_m40 | +3.63 | +1.32 | +5.60 | -0.02 | -0.86 | +5.75 | 571 |
| hdll | a2bb2oi_1 | delvto | tt_m40 | +4.77 | +1.90 | +6.62 | -0.18 | -1.86 | +6.32 | 571 |
| hdll | a2bb2oi_1 | idmult | tt_m40 | +3.57 | +1.15 | +5.66 | -0.02 | -0.86 | +5.82 | 571 |
| hdll | a2bb2oi_1 | mulu0 | tt_025 | +3.80 | +1.70 | +5.70 | -0.03 | -0.90 | +5.76 | 562 |
| hdll | a2bb2oi_1 | delvto | tt_025 | +4.35 | +1.16 | +6.21 | -0.17 | -2.70 | +6.81 | 562 |
| hdll | a2bb2oi_1 | idmult | tt_025 | +3.66 | +1.48 | +5.66 | -0.03 | -0.89 | +5.73 | 562 |
| hdll | a2bb2oi_1 | mulu0 | tt_100 | +3.88 | +1.39 | +5.76 | -0.04 | -1.26 | +5.69 | 553 |
| hdll | a2bb2oi_1 | delvto | tt_100 | +3.87 | -0.03 | +6.82 | -0.16 | -3.45 | +6.57 | 553 |
| hdll | a2bb2oi_1 | idmult | tt_100 | +3.76 | +1.38 | +5.66 | -0.04 | -1.11 | +5.61 | 553 |
| hdll | a2bb2oi_1 | mulu0 | tt_125 | +3.91 | +1.20 | +5.76 | -0.04 | -1.58 | +5.65 | 553 |
| hdll | a2bb2oi_1 | delvto | tt_125 | +3.69 | -0.38 | +6.72 | -0.16 | -3.79 | +6.27 | 553 |
| hdll | a2bb2oi_1 | idmult | tt_125 | +3.74 | +1.20 | +5.65 | -0.04 | -1.40 | +5.58 | 553 |
| hdll | mux2i_1 | mulu0 | tt_m40 | +1.84 | +0.73 | +4.88 | -0.02 | -0.74 | +6.00 | 712 |
| hdll | mux2i_1 | delvto | tt_m40 | +2.65 | +0.74 | +5.74 | -0.17 | -1.57 | +8.69 | 712 |
| hdll | mux2i_1 | idmult | tt_m40 | +1.79 | +0.66 | +4.94 | -0.01 | -0.73 | +6.20 | 712 |
| hdll | mux2i_1 | mulu0 | tt_025 | +2.03 | +0.61 | +4.99 | -0.02 | -0.78 | +5.79 | 736 |
| hdll | mux2i_1 | delvto | tt_025 | +2.45 | -0.46 | +5.74 | -0.18 | -2.48 | +8.99 | 736 |
| hdll | mux2i_1 | idmult | tt_025 | +1.95 | +0.62 | +4.95 | -0.02 | -0.76 | +5.87 | 736 |
| hdll | mux2i_1 | mulu0 | tt_100 | +1.84 | -0.15 | +5.05 | -0.03 | -1.23 | +5.43 | 686 |
| hdll | mux2i_1 | delvto | tt_100 | +1.67 | -2.37 | +6.30 | -0.17 | -3.77 | +8.59 | 686 |
| hdll | mux2i_1 | idmult | tt_100 | +1.80 | -0.03 | +4.97 | -0.03 | -1.06 | +5.46 | 686 |
| hdll | mux2i_1 | mulu0 | tt_125 | +1.84 | -0.48 | +5.06 | -0.04 | -1.47 | +5.30 | 686 |
| hdll | mux2i_1 | delvto | tt_125 | +1.63 | -2.86 | +6.24 | -0.17 | -3.91 | +8.40 | 686 |
| hdll | mux2i_1 | idmult | tt_125 | +1.80 | -0.32 | +4.97 | -0.03 | -1.28 | +5.32 | 686 |
| hdll | einvp_2 | mulu0 | tt_m40 | +2.32 | +0.94 | +3.66 | +0.01 | -1.10 | +0.23 | 707 |
| hdll | einvp_2 | delvto | tt_m40 | +3.20 | +1.03 | +5.04 | -0.01 | -12.15 | +0.05 | 707 |
| hdll | einvp_2 | idmult | tt_m40 | +2.29 | +0.86 | +3.68 | +0.01 | -0.86 | +0.24 | 707 |
| hdll | einvp_2 | mulu0 | tt_025 | +2.47 | +0.87 | +3.73 | +0.00 | -6.42 | +0.28 | 696 |
| hdll | einvp_2 | delvto | tt_025 | +3.08 | +0.09 | +4.77 | -0.03 | -32.30 | +0.01 | 696 |
| hdll | einvp_2 | idmult | tt_025 | +2.40 | +0.82 | +3.68 | +0.00 | -5.31 | +0.26 | 696 |
| hdll | einvp_2 | mulu0 | tt_100 | +2.47 | +0.14 | +3.76 | -0.00 | -11.95 | +0.25 | 691 |
| hdll | einvp_2 | delvto | tt_100 | +2.82 | -1.87 | +4.33 | -0.05 | -33.59 | +0.01 | 691 |
| hdll | einvp_2 | idmult | tt_100 | +2.38 | +0.23 | +3.69 | +0.00 | -10.36 | +0.26 | 691 |
| hdll | einvp_2 | mulu0 | tt_125 | +2.46 | -0.23 | +3.77 | -0.00 | -63.94 | +0.24 | 710 |
| hdll | einvp_2 | delvto | tt_125 | +2.73 | -2.44 | +4.33 | -0.05 | -151.11 | +0.01 | 710 |
| hdll | einvp_2 | idmult | tt_125 | +2.36 | -0.08 | +3.68 | -0.00 | -55.08 | +0.24 | 710 |
| hdll | dfrtp_1 | mulu0 | tt_m40 | +2.46 | +1.25 | +7.49 | +0.80 | +0.40 | +3.53 | 173 |
| hdll | dfrtp_1 | delvto | tt_m40 | +2.80 | +1.39 | +8.69 | +0.67 | +0.39 | +3.97 | 173 |
| hdll | dfrtp_1 | idmult | tt_m40 | +2.45 | +1.22 | +7.65 | +0.82 | +0.38 | +3.47 | 173 |
| hdll | dfrtp_1 | mulu0 | tt_025 | +2.45 | +1.25 | +7.54 | +0.81 | +0.42 | +3.33 | 173 |
| hdll | dfrtp_1 | delvto | tt_025 | +2.40 | +1.10 | +7.51 | +0.58 | +0.32 | +3.15 | 173 |
| hdll | dfrtp_1 | idmult | tt_025 | +2.39 | +1.20 | +7.53 | +0.80 | +0.40 | +3.26 | 173 |
| hdll | dfrtp_1 | mulu0 | tt_100 | +2.40 | +1.15 | +7.42 | +0.75 | +0.44 | +3.10 | 193 |
| hdll | dfrtp_1 | delvto | tt_100 | +2.00 | +0.64 | +6.37 | +0.43 | +0.25 | +2.43 | 193 |
| hdll | dfrtp_1 | idmult | tt_100 | +2.31 | +1.11 | +7.35 | +0.74 | +0.41 | +3.05 | 193 |
| hdll | dfrtp_1 | mulu0 | tt_125 | +2.37 | +1.08 | +7.36 | +0.74 | +0.44 | +3.02 | 193 |
| hdll | dfrtp_1 | delvto | tt_125 | +1.89 | +0.47 | +6.05 | +0.39 | +0.22 | +2.22 | 193 |
| hdll | dfrtp_1 | idmult | tt_125 | +2.28 | +1.05 | +7.28 | +0.74 | +0.41 | +2.99 | 193 |

Derate audit at 25 C (`mostrain audit`). The judged entry is the smallest slew into the largest load. The slow-input entries take the largest slew and gate nothing.

| library | hook | cell | arc | edge | d | inner net | inner shift ps | judged % | expected % | verdict | slew, lightest load % | slew, heaviest load % |
|---|---|---|---|---|---:|---|---:|---:|---:|---|---:|---:|
| hd | mulu0 | inv_8 | A to Y negative_unate | rise | 0.9750 |  |  | +2.62 | +2.57 | pass | +1.68 | +1.68 |
| hd | mulu0 | inv_8 | A to Y negative_unate | fall |  |  |  | +0.00 | +0.00 | pass | under 2 ps | -0.00 |
| hd | mulu0 | xnor2_1 | A to Y negative_unate | rise | 0.9830 |  |  | +1.97 | +1.73 | pass | +1.13 | +1.37 |
| hd | mulu0 | xnor2_1 | A to Y negative_unate | fall |  |  |  | +0.01 | +0.00 | pass | -0.25 | +0.00 |
| hd | mulu0 | xnor2_1 | A to Y positive_unate | rise | 0.9628 | a_47_47# | +0.0 | +3.58 | +3.62 | pass | +0.89 | +2.95 |
| hd | mulu0 | xnor2_1 | A to Y positive_unate | fall |  | a_47_47# | +0.9 | +0.29 | +0.19 | pass | +1.02 | +0.62 |
| hd | mulu0 | xnor2_1 | B to Y negative_unate | rise | 0.9830 |  |  | +1.97 | +1.73 | pass | +1.11 | +1.28 |
| hd | mulu0 | xnor2_1 | B to Y negative_unate | fall |  |  |  | -0.00 | +0.00 | pass | -0.49 | -0.00 |
| hd | mulu0 | xnor2_1 | B to Y positive_unate | rise | 0.9628 | a_47_47# | +0.0 | +3.61 | +3.63 | pass | +0.45 | +2.91 |
| hd | mulu0 | xnor2_1 | B to Y positive_unate | fall |  | a_47_47# | +2.0 | +0.70 | +0.46 | pass | +2.67 | +1.57 |
| hd | mulu0 | a2bb2oi_1 | A1_N to Y positive_unate | rise | 0.9460 | a_109_47# | -0.1 | +6.36 | +5.57 | pass | +1.40 | +5.67 |
| hd | mulu0 | a2bb2oi_1 | A1_N to Y positive_unate | fall |  | a_109_47# | +7.8 | +3.34 | +2.14 | listed miss | +4.53 | +3.39 |
| hd | mulu0 | a2bb2oi_1 | A2_N to Y positive_unate | rise | 0.9460 | a_109_47# | +0.0 | +6.39 | +5.59 | pass | +1.66 | +5.83 |
| hd | mulu0 | a2bb2oi_1 | A2_N to Y positive_unate | fall |  | a_109_47# | +7.0 | +3.23 | +1.98 | listed miss | +4.45 | +3.42 |
| hd | mulu0 | a2bb2oi_1 | B1 to Y negative_unate | rise | 0.9460 |  |  | +6.54 | +5.70 | pass | +4.11 | +4.57 |
| hd | mulu0 | a2bb2oi_1 | B1 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -1.14 | -0.01 |
| hd | mulu0 | a2bb2oi_1 | B2 to Y negative_unate | rise | 0.9588 |  |  | +4.81 | +4.30 | pass | +2.58 | +3.17 |
| hd | mulu0 | a2bb2oi_1 | B2 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -1.41 | -0.01 |
| hd | mulu0 | mux2i_1 | A0 to Y negative_unate | rise | 0.9490 |  |  | +6.15 | +5.38 | pass | +3.35 | +3.91 |
| hd | mulu0 | mux2i_1 | A0 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -1.65 | -0.00 |
| hd | mulu0 | mux2i_1 | A1 to Y negative_unate | rise | 0.9815 |  |  | +2.14 | +1.88 | pass | +1.27 | +1.39 |
| hd | mulu0 | mux2i_1 | A1 to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -1.00 | -0.01 |
| hd | mulu0 | mux2i_1 | S to Y negative_unate | rise | 0.9490 |  |  | +6.14 | +5.38 | pass | +3.89 | +4.22 |
| hd | mulu0 | mux2i_1 | S to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -1.07 | -0.01 |
| hd | mulu0 | mux2i_1 | S to Y positive_unate | rise | 0.9815 | a_283_205# | +0.0 | +2.09 | +1.85 | pass | -0.16 | +1.76 |
| hd | mulu0 | mux2i_1 | S to Y positive_unate | fall |  | a_283_205# | +4.2 | +1.41 | +0.97 | pass | +5.78 | +3.45 |
| hd | mulu0 | einvp_2 | A to Z negative_unate | rise | 0.9590 |  |  | +4.86 | +4.27 | pass | +2.78 | +3.13 |
| hd | mulu0 | einvp_2 | A to Z negative_unate | fall |  |  |  | +0.01 | +0.00 | pass | under 2 ps | -0.01 |
| hd | mulu0 | einvp_2 | TE to Z positive_unate | rise | 0.9590 | a_27_47# | +0.0 | +4.70 | +4.18 | pass | +0.43 | +4.06 |
| hd | mulu0 | einvp_2 | TE to Z positive_unate | fall |  |  |  | -0.00 | +0.00 | pass | under 2 ps | +0.01 |
| hd | mulu0 | dfrtp_1 | CLK to Q non_unate | rise | 0.9023 | a_1283_21# | +4.1 | +8.93 | +9.01 | pass | +1.18 | +7.46 |
| hd | mulu0 | dfrtp_1 | CLK to Q non_unate | fall |  | a_1283_21# | +12.0 | +1.91 | +1.50 | pass | +2.12 | +1.43 |
| hd | delvto | inv_8 | A to Y negative_unate | rise | 0.9750 |  |  | +2.62 | +2.57 | pass | +4.58 | +1.96 |
| hd | delvto | inv_8 | A to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | under 2 ps | +0.03 |
| hd | delvto | xnor2_1 | A to Y negative_unate | rise | 0.9830 |  |  | +1.90 | +1.73 | pass | +2.57 | +1.62 |
| hd | delvto | xnor2_1 | A to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -1.24 | -0.02 |
| hd | delvto | xnor2_1 | A to Y positive_unate | rise | 0.9628 | a_47_47# | -0.1 | +3.60 | +3.61 | pass | +0.82 | +2.86 |
| hd | delvto | xnor2_1 | A to Y positive_unate | fall |  | a_47_47# | +0.8 | +0.21 | +0.18 | pass | +2.09 | +1.19 |
| hd | delvto | xnor2_1 | B to Y negative_unate | rise | 0.9830 |  |  | +1.91 | +1.73 | pass | +2.28 | +1.47 |
| hd | delvto | xnor2_1 | B to Y negative_unate | fall |  |  |  | -0.00 | +0.00 | pass | -2.45 | -0.01 |
| hd | delvto | xnor2_1 | B to Y positive_unate | rise | 0.9628 | a_47_47# | -0.1 | +3.57 | +3.61 | pass | -0.97 | +2.44 |
| hd | delvto | xnor2_1 | B to Y positive_unate | fall |  | a_47_47# | +2.0 | +0.59 | +0.44 | pass | +5.88 | +3.23 |
| hd | delvto | a2bb2oi_1 | A1_N to Y positive_unate | rise | 0.9460 | a_109_47# | -0.3 | +5.97 | +5.55 | pass | -0.58 | +5.01 |
| hd | delvto | a2bb2oi_1 | A1_N to Y positive_unate | fall |  | a_109_47# | +7.0 | +2.67 | +1.94 | listed miss | +10.16 | +6.66 |
| hd | delvto | a2bb2oi_1 | A2_N to Y positive_unate | rise | 0.9460 | a_109_47# | -0.1 | +6.01 | +5.58 | pass | -0.32 | +5.20 |
| hd | delvto | a2bb2oi_1 | A2_N to Y positive_unate | fall |  | a_109_47# | +6.6 | +2.64 | +1.88 | listed miss | +8.88 | +6.15 |
| hd | delvto | a2bb2oi_1 | B1 to Y negative_unate | rise | 0.9460 |  |  | +6.13 | +5.70 | pass | +9.59 | +5.43 |
| hd | delvto | a2bb2oi_1 | B1 to Y negative_unate | fall |  |  |  | -0.10 | +0.00 | pass | -4.37 | -0.08 |
| hd | delvto | a2bb2oi_1 | B2 to Y negative_unate | rise | 0.9588 |  |  | +4.90 | +4.30 | pass | +6.25 | +3.85 |
| hd | delvto | a2bb2oi_1 | B2 to Y negative_unate | fall |  |  |  | -0.09 | +0.00 | pass | -5.30 | -0.08 |
| hd | delvto | mux2i_1 | A0 to Y negative_unate | rise | 0.9490 |  |  | +5.91 | +5.38 | pass | +6.86 | +4.46 |
| hd | delvto | mux2i_1 | A0 to Y negative_unate | fall |  |  |  | -0.06 | +0.00 | pass | -6.69 | -0.06 |
| hd | delvto | mux2i_1 | A1 to Y negative_unate | rise | 0.9815 |  |  | +2.12 | +1.88 | pass | +2.69 | +1.65 |
| hd | delvto | mux2i_1 | A1 to Y negative_unate | fall |  |  |  | -0.10 | +0.00 | pass | -3.85 | -0.07 |
| hd | delvto | mux2i_1 | S to Y negative_unate | rise | 0.9490 |  |  | +5.87 | +5.38 | pass | +8.81 | +5.03 |
| hd | delvto | mux2i_1 | S to Y negative_unate | fall |  |  |  | -0.11 | +0.00 | pass | -4.08 | -0.09 |
| hd | delvto | mux2i_1 | S to Y positive_unate | rise | 0.9815 | a_283_205# | -0.1 | +2.05 | +1.84 | pass | -3.38 | +1.20 |
| hd | delvto | mux2i_1 | S to Y positive_unate | fall |  | a_283_205# | +4.2 | +1.27 | +0.96 | pass | +13.08 | +7.49 |
| hd | delvto | einvp_2 | A to Z negative_unate | rise | 0.9590 |  |  | +4.78 | +4.27 | pass | +6.91 | +3.67 |
| hd | delvto | einvp_2 | A to Z negative_unate | fall |  |  |  | -0.03 | +0.00 | pass | under 2 ps | -0.05 |
| hd | delvto | einvp_2 | TE to Z positive_unate | rise | 0.9590 | a_27_47# | -0.2 | +4.59 | +4.16 | pass | -2.30 | +3.56 |
| hd | delvto | einvp_2 | TE to Z positive_unate | fall |  |  |  | -0.00 | +0.00 | pass | under 2 ps | +0.01 |
| hd | delvto | dfrtp_1 | CLK to Q non_unate | rise | 0.9023 | a_1283_21# | +2.5 | +8.83 | +8.88 | pass | +0.63 | +7.18 |
| hd | delvto | dfrtp_1 | CLK to Q non_unate | fall |  | a_1283_21# | +11.7 | +1.70 | +1.47 | pass | +1.74 | +1.13 |
| hd | idmult | inv_8 | A to Y negative_unate | rise | 0.9750 |  |  | +2.56 | +2.57 | pass | +1.14 | +1.57 |
| hd | idmult | inv_8 | A to Y negative_unate | fall |  |  |  | +0.00 | +0.00 | pass | under 2 ps | -0.00 |
| hd | idmult | xnor2_1 | A to Y negative_unate | rise | 0.9830 |  |  | +1.72 | +1.73 | pass | +0.79 | +1.14 |
| hd | idmult | xnor2_1 | A to Y negative_unate | fall |  |  |  | +0.01 | +0.00 | pass | -0.17 | +0.00 |
| hd | idmult | xnor2_1 | A to Y positive_unate | rise | 0.9628 | a_47_47# | +0.0 | +3.55 | +3.62 | pass | +0.70 | +2.82 |
| hd | idmult | xnor2_1 | A to Y positive_unate | fall |  | a_47_47# | +0.9 | +0.28 | +0.19 | pass | +0.72 | +0.45 |
| hd | idmult | xnor2_1 | B to Y negative_unate | rise | 0.9830 |  |  | +1.72 | +1.73 | pass | +0.82 | +1.08 |
| hd | idmult | xnor2_1 | B to Y negative_unate | fall |  |  |  | -0.00 | +0.00 | pass | -0.32 | -0.00 |
| hd | idmult | xnor2_1 | B to Y positive_unate | rise | 0.9628 | a_47_47# | +0.0 | +3.49 | +3.63 | pass | +0.39 | +2.85 |
| hd | idmult | xnor2_1 | B to Y positive_unate | fall |  | a_47_47# | +2.0 | +0.67 | +0.44 | pass | +1.88 | +1.12 |
| hd | idmult | a2bb2oi_1 | A1_N to Y positive_unate | rise | 0.9460 | a_109_47# | -0.1 | +5.57 | +5.57 | pass | +1.26 | +4.97 |
| hd | idmult | a2bb2oi_1 | A1_N to Y positive_unate | fall |  | a_109_47# | +6.8 | +2.95 | +1.88 | listed miss | +3.24 | +2.50 |
| hd | idmult | a2bb2oi_1 | A2_N to Y positive_unate | rise | 0.9460 | a_109_47# | +0.0 | +5.60 | +5.59 | pass | +1.49 | +5.12 |
| hd | idmult | a2bb2oi_1 | A2_N to Y positive_unate | fall |  | a_109_47# | +6.1 | +2.83 | +1.73 | listed miss | +3.34 | +2.61 |
| hd | idmult | a2bb2oi_1 | B1 to Y negative_unate | rise | 0.9460 |  |  | +5.74 | +5.70 | pass | +2.91 | +3.83 |
| hd | idmult | a2bb2oi_1 | B1 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.81 | -0.01 |
| hd | idmult | a2bb2oi_1 | B2 to Y negative_unate | rise | 0.9588 |  |  | +4.16 | +4.30 | pass | +1.79 | +2.63 |
| hd | idmult | a2bb2oi_1 | B2 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.97 | -0.01 |
| hd | idmult | mux2i_1 | A0 to Y negative_unate | rise | 0.9490 |  |  | +5.37 | +5.38 | pass | +2.49 | +3.31 |
| hd | idmult | mux2i_1 | A0 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -1.15 | +0.00 |
| hd | idmult | mux2i_1 | A1 to Y negative_unate | rise | 0.9815 |  |  | +1.86 | +1.88 | pass | +0.93 | +1.16 |
| hd | idmult | mux2i_1 | A1 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.70 | -0.01 |
| hd | idmult | mux2i_1 | S to Y negative_unate | rise | 0.9490 |  |  | +5.38 | +5.38 | pass | +2.76 | +3.53 |
| hd | idmult | mux2i_1 | S to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.75 | -0.01 |
| hd | idmult | mux2i_1 | S to Y positive_unate | rise | 0.9815 | a_283_205# | +0.0 | +1.82 | +1.85 | pass | +0.02 | +1.55 |
| hd | idmult | mux2i_1 | S to Y positive_unate | fall |  | a_283_205# | +4.1 | +1.35 | +0.94 | pass | +4.12 | +2.49 |
| hd | idmult | einvp_2 | A to Z negative_unate | rise | 0.9590 |  |  | +4.24 | +4.27 | pass | +2.00 | +2.64 |
| hd | idmult | einvp_2 | A to Z negative_unate | fall |  |  |  | +0.00 | +0.00 | pass | under 2 ps | -0.00 |
| hd | idmult | einvp_2 | TE to Z positive_unate | rise | 0.9590 | a_27_47# | +0.0 | +4.10 | +4.18 | pass | +0.38 | +3.55 |
| hd | idmult | einvp_2 | TE to Z positive_unate | fall |  |  |  | -0.01 | +0.00 | pass | under 2 ps | +0.01 |
| hd | idmult | dfrtp_1 | CLK to Q non_unate | rise | 0.9023 | a_1283_21# | +3.7 | +8.64 | +8.98 | pass | +1.03 | +7.20 |
| hd | idmult | dfrtp_1 | CLK to Q non_unate | fall |  | a_1283_21# | +11.3 | +1.82 | +1.42 | pass | +1.96 | +1.34 |
| hdll | mulu0 | inv_8 | A to Y negative_unate | rise | 0.9761 |  |  | +2.44 | +2.45 | pass | +1.16 | +1.53 |
| hdll | mulu0 | inv_8 | A to Y negative_unate | fall |  |  |  | -0.00 | +0.00 | pass | under 2 ps | -0.02 |
| hdll | mulu0 | xnor2_1 | A to Y negative_unate | rise | 0.9830 |  |  | +1.74 | +1.73 | pass | +0.86 | +1.18 |
| hdll | mulu0 | xnor2_1 | A to Y negative_unate | fall |  |  |  | -0.00 | +0.00 | pass | -0.08 | +0.00 |
| hdll | mulu0 | xnor2_1 | A to Y positive_unate | rise | 0.9657 | a_47_47# | +0.0 | +3.07 | +3.26 | pass | +0.70 | +2.40 |
| hdll | mulu0 | xnor2_1 | A to Y positive_unate | fall |  | a_47_47# | +1.0 | +0.41 | +0.29 | pass | +0.75 | +0.53 |
| hdll | mulu0 | xnor2_1 | B to Y negative_unate | rise | 0.9830 |  |  | +1.74 | +1.73 | pass | +0.84 | +1.11 |
| hdll | mulu0 | xnor2_1 | B to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.04 | -0.01 |
| hdll | mulu0 | xnor2_1 | B to Y positive_unate | rise | 0.9657 | a_47_47# | +0.0 | +3.07 | +3.27 | pass | +0.59 | +2.37 |
| hdll | mulu0 | xnor2_1 | B to Y positive_unate | fall |  | a_47_47# | +2.2 | +0.93 | +0.64 | pass | +1.83 | +1.27 |
| hdll | mulu0 | a2bb2oi_1 | A1_N to Y positive_unate | rise | 0.9461 | a_119_47# | -0.1 | +5.50 | +5.52 | pass | +1.78 | +4.81 |
| hdll | mulu0 | a2bb2oi_1 | A1_N to Y positive_unate | fall |  | a_119_47# | +7.6 | +3.51 | +2.38 | listed miss | +3.18 | +2.64 |
| hdll | mulu0 | a2bb2oi_1 | A2_N to Y positive_unate | rise | 0.9461 | a_119_47# | -0.0 | +5.54 | +5.56 | pass | +2.09 | +4.98 |
| hdll | mulu0 | a2bb2oi_1 | A2_N to Y positive_unate | fall |  | a_119_47# | +6.9 | +3.41 | +2.23 | listed miss | +3.11 | +2.63 |
| hdll | mulu0 | a2bb2oi_1 | B1 to Y negative_unate | rise | 0.9461 |  |  | +5.70 | +5.69 | pass | +2.84 | +3.87 |
| hdll | mulu0 | a2bb2oi_1 | B1 to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -0.48 | -0.01 |
| hdll | mulu0 | a2bb2oi_1 | B2 to Y negative_unate | rise | 0.9582 |  |  | +4.29 | +4.36 | pass | +1.75 | +2.72 |
| hdll | mulu0 | a2bb2oi_1 | B2 to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -0.68 | -0.01 |
| hdll | mulu0 | mux2i_1 | A0 to Y negative_unate | rise | 0.9530 |  |  | +4.97 | +4.93 | pass | +2.34 | +3.09 |
| hdll | mulu0 | mux2i_1 | A0 to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -0.44 | +0.01 |
| hdll | mulu0 | mux2i_1 | A1 to Y negative_unate | rise | 0.9822 |  |  | +1.82 | +1.81 | pass | +0.91 | +1.14 |
| hdll | mulu0 | mux2i_1 | A1 to Y negative_unate | fall |  |  |  | -0.03 | +0.00 | pass | -0.48 | -0.01 |
| hdll | mulu0 | mux2i_1 | S to Y negative_unate | rise | 0.9530 |  |  | +4.96 | +4.93 | pass | +2.67 | +3.36 |
| hdll | mulu0 | mux2i_1 | S to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -0.43 | -0.01 |
| hdll | mulu0 | mux2i_1 | S to Y positive_unate | rise | 0.9822 | a_303_205# | +0.0 | +1.76 | +1.77 | pass | +0.61 | +1.54 |
| hdll | mulu0 | mux2i_1 | S to Y positive_unate | fall |  | a_303_205# | +4.4 | +1.87 | +1.35 | listed miss | +4.05 | +2.81 |
| hdll | mulu0 | einvp_2 | A to Z negative_unate | rise | 0.9643 |  |  | +3.73 | +3.70 | pass | +1.81 | +2.34 |
| hdll | mulu0 | einvp_2 | A to Z negative_unate | fall |  |  |  | -0.00 | +0.00 | pass | under 2 ps | +0.01 |
| hdll | mulu0 | einvp_2 | TE to Z positive_unate | rise | 0.9643 | a_27_47# | +0.0 | +3.55 | +3.60 | pass | +0.87 | +3.06 |
| hdll | mulu0 | einvp_2 | TE to Z positive_unate | fall |  |  |  | +0.00 | +0.00 | pass | under 2 ps | -0.01 |
| hdll | mulu0 | dfrtp_1 | CLK to Q non_unate | rise | 0.9073 | a_1323_21# | +3.7 | +7.54 | +8.01 | pass | +1.25 | +6.28 |
| hdll | mulu0 | dfrtp_1 | CLK to Q non_unate | fall |  | a_1323_21# | +12.4 | +2.13 | +1.71 | pass | +2.15 | +1.63 |
| hdll | delvto | inv_8 | A to Y negative_unate | rise | 0.9761 |  |  | +2.43 | +2.45 | pass | +3.42 | +1.73 |
| hdll | delvto | inv_8 | A to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | under 2 ps | -0.03 |
| hdll | delvto | xnor2_1 | A to Y negative_unate | rise | 0.9830 |  |  | +1.76 | +1.73 | pass | +1.94 | +1.47 |
| hdll | delvto | xnor2_1 | A to Y negative_unate | fall |  |  |  | -0.03 | +0.00 | pass | -0.51 | -0.02 |
| hdll | delvto | xnor2_1 | A to Y positive_unate | rise | 0.9657 | a_47_47# | -0.1 | +3.10 | +3.24 | pass | +0.85 | +2.41 |
| hdll | delvto | xnor2_1 | A to Y positive_unate | fall |  | a_47_47# | +0.9 | +0.32 | +0.27 | pass | +1.50 | +0.99 |
| hdll | delvto | xnor2_1 | B to Y negative_unate | rise | 0.9830 |  |  | +1.78 | +1.73 | pass | +1.75 | +1.34 |
| hdll | delvto | xnor2_1 | B to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.59 | -0.01 |
| hdll | delvto | xnor2_1 | B to Y positive_unate | rise | 0.9657 | a_47_47# | -0.1 | +3.07 | +3.24 | pass | +0.26 | +2.22 |
| hdll | delvto | xnor2_1 | B to Y positive_unate | fall |  | a_47_47# | +2.1 | +0.79 | +0.62 | pass | +3.96 | +2.55 |
| hdll | delvto | a2bb2oi_1 | A1_N to Y positive_unate | rise | 0.9461 | a_119_47# | -0.3 | +5.63 | +5.50 | pass | +1.16 | +4.79 |
| hdll | delvto | a2bb2oi_1 | A1_N to Y positive_unate | fall |  | a_119_47# | +7.1 | +2.92 | +2.24 | listed miss | +6.81 | +4.94 |
| hdll | delvto | a2bb2oi_1 | A2_N to Y positive_unate | rise | 0.9461 | a_119_47# | -0.1 | +5.69 | +5.54 | pass | +1.71 | +5.03 |
| hdll | delvto | a2bb2oi_1 | A2_N to Y positive_unate | fall |  | a_119_47# | +6.8 | +2.91 | +2.20 | listed miss | +6.08 | +4.60 |
| hdll | delvto | a2bb2oi_1 | B1 to Y negative_unate | rise | 0.9461 |  |  | +5.80 | +5.69 | pass | +6.21 | +4.81 |
| hdll | delvto | a2bb2oi_1 | B1 to Y negative_unate | fall |  |  |  | -0.17 | +0.00 | pass | -1.98 | -0.10 |
| hdll | delvto | a2bb2oi_1 | B2 to Y negative_unate | rise | 0.9582 |  |  | +4.81 | +4.36 | pass | +3.91 | +3.51 |
| hdll | delvto | a2bb2oi_1 | B2 to Y negative_unate | fall |  |  |  | -0.15 | +0.00 | pass | -2.70 | -0.10 |
| hdll | delvto | mux2i_1 | A0 to Y negative_unate | rise | 0.9530 |  |  | +5.04 | +4.93 | pass | +4.83 | +3.71 |
| hdll | delvto | mux2i_1 | A0 to Y negative_unate | fall |  |  |  | -0.08 | +0.00 | pass | -2.48 | -0.06 |
| hdll | delvto | mux2i_1 | A1 to Y negative_unate | rise | 0.9822 |  |  | +1.89 | +1.81 | pass | +1.91 | +1.42 |
| hdll | delvto | mux2i_1 | A1 to Y negative_unate | fall |  |  |  | -0.14 | +0.00 | pass | -2.04 | -0.09 |
| hdll | delvto | mux2i_1 | S to Y negative_unate | rise | 0.9530 |  |  | +4.98 | +4.93 | pass | +5.74 | +4.18 |
| hdll | delvto | mux2i_1 | S to Y negative_unate | fall |  |  |  | -0.15 | +0.00 | pass | -1.76 | -0.09 |
| hdll | delvto | mux2i_1 | S to Y positive_unate | rise | 0.9822 | a_303_205# | -0.1 | +1.80 | +1.75 | pass | -0.46 | +1.35 |
| hdll | delvto | mux2i_1 | S to Y positive_unate | fall |  | a_303_205# | +4.4 | +1.69 | +1.32 | pass | +8.99 | +5.98 |
| hdll | delvto | einvp_2 | A to Z negative_unate | rise | 0.9643 |  |  | +3.86 | +3.70 | pass | +4.77 | +2.89 |
| hdll | delvto | einvp_2 | A to Z negative_unate | fall |  |  |  | -0.04 | +0.00 | pass | under 2 ps | -0.02 |
| hdll | delvto | einvp_2 | TE to Z positive_unate | rise | 0.9643 | a_27_47# | -0.2 | +3.64 | +3.58 | pass | +0.09 | +3.00 |
| hdll | delvto | einvp_2 | TE to Z positive_unate | fall |  |  |  | +0.01 | +0.00 | pass | under 2 ps | -0.01 |
| hdll | delvto | dfrtp_1 | CLK to Q non_unate | rise | 0.9073 | a_1323_21# | +2.4 | +7.51 | +7.88 | pass | +1.10 | +6.19 |
| hdll | delvto | dfrtp_1 | CLK to Q non_unate | fall |  | a_1323_21# | +12.2 | +1.92 | +1.69 | pass | +2.02 | +1.46 |
| hdll | idmult | inv_8 | A to Y negative_unate | rise | 0.9761 |  |  | +2.44 | +2.45 | pass | +0.95 | +1.48 |
| hdll | idmult | inv_8 | A to Y negative_unate | fall |  |  |  | +0.00 | +0.00 | pass | under 2 ps | -0.02 |
| hdll | idmult | xnor2_1 | A to Y negative_unate | rise | 0.9830 |  |  | +1.72 | +1.73 | pass | +0.74 | +1.14 |
| hdll | idmult | xnor2_1 | A to Y negative_unate | fall |  |  |  | +0.00 | +0.00 | pass | -0.06 | +0.00 |
| hdll | idmult | xnor2_1 | A to Y positive_unate | rise | 0.9657 | a_47_47# | +0.0 | +3.06 | +3.26 | pass | +0.63 | +2.38 |
| hdll | idmult | xnor2_1 | A to Y positive_unate | fall |  | a_47_47# | +1.0 | +0.42 | +0.29 | pass | +0.63 | +0.46 |
| hdll | idmult | xnor2_1 | B to Y negative_unate | rise | 0.9830 |  |  | +1.72 | +1.73 | pass | +0.75 | +1.07 |
| hdll | idmult | xnor2_1 | B to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.03 | -0.01 |
| hdll | idmult | xnor2_1 | B to Y positive_unate | rise | 0.9657 | a_47_47# | +0.0 | +3.06 | +3.27 | pass | +0.53 | +2.33 |
| hdll | idmult | xnor2_1 | B to Y positive_unate | fall |  | a_47_47# | +2.2 | +0.95 | +0.64 | pass | +1.55 | +1.09 |
| hdll | idmult | a2bb2oi_1 | A1_N to Y positive_unate | rise | 0.9461 | a_119_47# | -0.1 | +5.45 | +5.52 | pass | +1.73 | +4.76 |
| hdll | idmult | a2bb2oi_1 | A1_N to Y positive_unate | fall |  | a_119_47# | +7.5 | +3.53 | +2.35 | listed miss | +2.79 | +2.37 |
| hdll | idmult | a2bb2oi_1 | A2_N to Y positive_unate | rise | 0.9461 | a_119_47# | +0.0 | +5.49 | +5.56 | pass | +2.02 | +4.93 |
| hdll | idmult | a2bb2oi_1 | A2_N to Y positive_unate | fall |  | a_119_47# | +6.8 | +3.42 | +2.20 | listed miss | +2.81 | +2.42 |
| hdll | idmult | a2bb2oi_1 | B1 to Y negative_unate | rise | 0.9461 |  |  | +5.66 | +5.69 | pass | +2.48 | +3.73 |
| hdll | idmult | a2bb2oi_1 | B1 to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -0.43 | -0.01 |
| hdll | idmult | a2bb2oi_1 | B2 to Y negative_unate | rise | 0.9582 |  |  | +4.18 | +4.36 | pass | +1.51 | +2.59 |
| hdll | idmult | a2bb2oi_1 | B2 to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -0.59 | -0.01 |
| hdll | idmult | mux2i_1 | A0 to Y negative_unate | rise | 0.9530 |  |  | +4.93 | +4.93 | pass | +2.10 | +3.00 |
| hdll | idmult | mux2i_1 | A0 to Y negative_unate | fall |  |  |  | -0.01 | +0.00 | pass | -0.37 | +0.01 |
| hdll | idmult | mux2i_1 | A1 to Y negative_unate | rise | 0.9822 |  |  | +1.80 | +1.81 | pass | +0.80 | +1.10 |
| hdll | idmult | mux2i_1 | A1 to Y negative_unate | fall |  |  |  | -0.03 | +0.00 | pass | -0.41 | -0.01 |
| hdll | idmult | mux2i_1 | S to Y negative_unate | rise | 0.9530 |  |  | +4.93 | +4.93 | pass | +2.32 | +3.25 |
| hdll | idmult | mux2i_1 | S to Y negative_unate | fall |  |  |  | -0.02 | +0.00 | pass | -0.37 | -0.01 |
| hdll | idmult | mux2i_1 | S to Y positive_unate | rise | 0.9822 | a_303_205# | +0.0 | +1.74 | +1.77 | pass | +0.62 | +1.52 |
| hdll | idmult | mux2i_1 | S to Y positive_unate | fall |  | a_303_205# | +4.4 | +1.90 | +1.35 | listed miss | +3.45 | +2.42 |
| hdll | idmult | einvp_2 | A to Z negative_unate | rise | 0.9643 |  |  | +3.68 | +3.70 | pass | +1.56 | +2.27 |
| hdll | idmult | einvp_2 | A to Z negative_unate | fall |  |  |  | -0.00 | +0.00 | pass | under 2 ps | +0.01 |
| hdll | idmult | einvp_2 | TE to Z positive_unate | rise | 0.9643 | a_27_47# | +0.0 | +3.51 | +3.60 | pass | +0.82 | +3.02 |
| hdll | idmult | einvp_2 | TE to Z positive_unate | fall |  |  |  | -0.00 | +0.00 | pass | under 2 ps | -0.01 |
| hdll | idmult | dfrtp_1 | CLK to Q non_unate | rise | 0.9073 | a_1323_21# | +3.7 | +7.53 | +8.01 | pass | +1.20 | +6.27 |
| hdll | idmult | dfrtp_1 | CLK to Q non_unate | fall |  | a_1323_21# | +12.1 | +2.11 | +1.68 | pass | +2.07 | +1.59 |

Labelled-arc check at 25 C (`mostrain labelled`): the arcs that the labelled asymmetric finger drives alone, re-simulated with hooks built from the labelled distances, against the hooked table.

| library | hook | cell | arc | edge | entries | verdict | largest difference |
|---|---|---|---|---|---:|---|---|
| hdll | mulu0 | xnor2_1 | A to Y positive_unate | rise | 8 | pass | largest difference +0.017 % at slew 0.01 ns and load 0.04455 pF (table 455.948 ps, re-simulated 456.028 ps) against 0.4 % |
| hdll | mulu0 | xnor2_1 | B to Y positive_unate | rise | 9 | pass | largest difference -0.073 % at slew 0.01 ns and load 0.04455 pF (table 454.809 ps, re-simulated 454.479 ps) against 0.4 % |
| hdll | delvto | xnor2_1 | A to Y positive_unate | rise | 8 | pass | largest difference +0.009 % at slew 0.01 ns and load 0.04455 pF (table 456.093 ps, re-simulated 456.134 ps) against 0.4 % |
| hdll | delvto | xnor2_1 | B to Y positive_unate | rise | 9 | pass | largest difference -0.065 % at slew 0.01 ns and load 0.04455 pF (table 454.827 ps, re-simulated 454.532 ps) against 0.4 % |
| hdll | idmult | xnor2_1 | A to Y positive_unate | rise | 8 | pass | largest difference +0.017 % at slew 0.01 ns and load 0.04455 pF (table 455.917 ps, re-simulated 455.993 ps) against 0.4 % |
| hdll | idmult | xnor2_1 | B to Y positive_unate | rise | 9 | pass | largest difference -0.076 % at slew 0.01 ns and load 0.04455 pF (table 454.774 ps, re-simulated 454.426 ps) against 0.4 % |
