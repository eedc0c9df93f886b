# Disable check

Written by `mostrain disable` in the build at commit 9bd9b66. Each disable table of a written library is read at its middle grid point and at a point between index values on both axes and compared with a run of the same definition, within the arc bound. Each capacitance of the output with the driver off is compared with a second simulation, within 5 %. Every item is in disable.json.

| library | hook | corner | cell | delay items | furthest delay | share of the bound | capacitance furthest | error | verdict |
|---|---|---|---|---:|---|---:|---|---:|---|
| hd | nominal | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.016 | Z rise | -0.11 % | pass |
| hd | nominal | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.006 | Z fall | -0.71 % | pass |
| hd | nominal | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.017 | Z fall | -2.40 % | pass |
| hd | nominal | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.016 | Z fall | -2.73 % | pass |
| hd | mulu0 | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.016 | Z rise | -0.11 % | pass |
| hd | mulu0 | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.006 | Z fall | -0.56 % | pass |
| hd | mulu0 | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.017 | Z fall | -2.45 % | pass |
| hd | mulu0 | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.016 | Z fall | -2.79 % | pass |
| hd | delvto | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.016 | Z rise | -0.10 % | pass |
| hd | delvto | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.006 | Z rise | -0.12 % | pass |
| hd | delvto | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.017 | Z fall | -2.44 % | pass |
| hd | delvto | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.016 | Z fall | -2.78 % | pass |
| hd | idmult | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.017 | Z rise | -0.10 % | pass |
| hd | idmult | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.007 | Z fall | -0.62 % | pass |
| hd | idmult | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.017 | Z fall | -2.43 % | pass |
| hd | idmult | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.015 | Z fall | -2.77 % | pass |
| hdll | nominal | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.007 | Z fall | -0.61 % | pass |
| hdll | nominal | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.003 | Z fall | -2.37 % | pass |
| hdll | nominal | tt_100 | einvp_2 | 4 | TE to Z fall, between | 0.003 | Z fall | -2.92 % | pass |
| hdll | nominal | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.003 | Z fall | -2.95 % | pass |
| hdll | mulu0 | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.007 | Z fall | -0.09 % | pass |
| hdll | mulu0 | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.003 | Z fall | -2.41 % | pass |
| hdll | mulu0 | tt_100 | einvp_2 | 4 | TE to Z rise, between | 0.002 | Z fall | -2.96 % | pass |
| hdll | mulu0 | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.002 | Z fall | -2.99 % | pass |
| hdll | delvto | tt_m40 | einvp_2 | 4 | TE to Z rise, between | 0.008 | Z fall | -0.61 % | pass |
| hdll | delvto | tt_025 | einvp_2 | 4 | TE to Z fall, between | 0.004 | Z fall | -1.92 % | pass |
| hdll | delvto | tt_100 | einvp_2 | 4 | TE to Z fall, between | 0.002 | Z fall | -2.96 % | pass |
| hdll | delvto | tt_125 | einvp_2 | 4 | TE to Z fall, between | 0.004 | Z fall | -2.98 % | pass |
| hdll | idmult | tt_m40 | einvp_2 | 4 | TE to Z fall, between | 0.008 | Z fall | -0.09 % | pass |
| hdll | idmult | tt_025 | einvp_2 | 4 | TE to Z rise, between | 0.003 | Z fall | -2.40 % | pass |
| hdll | idmult | tt_100 | einvp_2 | 4 | TE to Z fall, between | 0.002 | Z fall | -2.95 % | pass |
| hdll | idmult | tt_125 | einvp_2 | 4 | TE to Z rise, between | 0.003 | Z fall | -2.98 % | pass |
