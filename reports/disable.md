# Disable check

Written by `mostrain disable` in the build at commit 56650d9. Each disable table of a written library is read at its middle grid point and at a point between index values on both axes and compared with a second simulation of the same definition, within the arc bound. Every row of each disable table must spread less than 10 % of its largest value along the load axis, or of the arc bound's seconds where that is larger. Each capacitance of the output with the driver off is compared with a second simulation, within 5 %. Every item is in disable.json.

| library | hook | corner | cell | delay items | furthest delay | share of the bound | largest spread | capacitance furthest | error | verdict |
|---|---|---|---|---:|---|---:|---:|---|---:|---|
| hd | nominal | tt_m40 | einvp_2 | 4 | TE to Z rise, grid | 0.066 | rise 0.065 % | Z rise | -0.11 % | pass |
| hd | nominal | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.034 | rise 0.0125 % | Z fall | -0.71 % | pass |
| hd | nominal | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.039 | rise 0.0102 % | Z fall | -2.40 % | pass |
| hd | nominal | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.062 | rise 0.00882 % | Z fall | -2.73 % | pass |
| hd | mulu0 | tt_m40 | einvp_2 | 4 | TE to Z rise, grid | 0.065 | rise 0.065 % | Z rise | -0.11 % | pass |
| hd | mulu0 | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.033 | rise 0.0117 % | Z fall | -0.56 % | pass |
| hd | mulu0 | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.044 | rise 0.00916 % | Z fall | -2.45 % | pass |
| hd | mulu0 | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.059 | rise 0.00924 % | Z fall | -2.79 % | pass |
| hd | delvto | tt_m40 | einvp_2 | 4 | TE to Z rise, grid | 0.060 | rise 0.06 % | Z rise | -0.10 % | pass |
| hd | delvto | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.048 | rise 0.0111 % | Z rise | -0.12 % | pass |
| hd | delvto | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.054 | rise 0.00891 % | Z fall | -2.44 % | pass |
| hd | delvto | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.068 | rise 0.00924 % | Z fall | -2.78 % | pass |
| hd | idmult | tt_m40 | einvp_2 | 4 | TE to Z rise, grid | 0.065 | rise 0.065 % | Z rise | -0.10 % | pass |
| hd | idmult | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.033 | rise 0.0117 % | Z fall | -0.62 % | pass |
| hd | idmult | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.056 | rise 0.00916 % | Z fall | -2.43 % | pass |
| hd | idmult | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.033 | rise 0.00834 % | Z fall | -2.77 % | pass |
| hdll | nominal | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.062 | rise 0.045 % | Z fall | -0.61 % | pass |
| hdll | nominal | tt_025 | einvp_2 | 4 | TE to Z fall, between | 0.058 | rise 0.00791 % | Z fall | -2.37 % | pass |
| hdll | nominal | tt_100 | einvp_2 | 4 | TE to Z rise, grid | 0.060 | rise 0.00551 % | Z fall | -2.92 % | pass |
| hdll | nominal | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.066 | rise 0.00528 % | Z fall | -2.95 % | pass |
| hdll | mulu0 | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.062 | rise 0.045 % | Z fall | -0.09 % | pass |
| hdll | mulu0 | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.048 | rise 0.00753 % | Z fall | -2.41 % | pass |
| hdll | mulu0 | tt_100 | einvp_2 | 4 | TE to Z fall, between | 0.060 | rise 0.0055 % | Z fall | -2.96 % | pass |
| hdll | mulu0 | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.063 | rise 0.0055 % | Z fall | -2.99 % | pass |
| hdll | delvto | tt_m40 | einvp_2 | 4 | TE to Z fall, between | 0.044 | rise 0.05 % | Z fall | -0.61 % | pass |
| hdll | delvto | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.058 | rise 0.00722 % | Z fall | -1.92 % | pass |
| hdll | delvto | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.059 | rise 0.0055 % | Z fall | -2.96 % | pass |
| hdll | delvto | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.061 | rise 0.00572 % | Z fall | -2.98 % | pass |
| hdll | idmult | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.062 | rise 0.045 % | Z fall | -0.09 % | pass |
| hdll | idmult | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.048 | rise 0.00791 % | Z fall | -2.40 % | pass |
| hdll | idmult | tt_100 | einvp_2 | 4 | TE to Z rise, grid | 0.060 | rise 0.00549 % | Z fall | -2.95 % | pass |
| hdll | idmult | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.063 | rise 0.0055 % | Z fall | -2.98 % | pass |
