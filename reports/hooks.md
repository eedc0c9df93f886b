# Delay change by hook

Delay change of each hook against nominal, hooked over nominal less one, at every table entry whose nominal delay is 2 ps or more. The entry column is the smallest slew into the largest load, where the output stage sets the delay. Written by `mostrain report` from the tables of the build at commit f0b523c.

| library | cell | arc | edge | hook | corner | median % | least % | greatest % | entry % |
|---|---|---|---|---|---|---:|---:|---:|---:|
| hd | inv_8 | A to Y | rise | mulu0 | tt_m40 | +1.27 | +1.12 | +2.72 | +2.72 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_m40 | +0.02 | -1.78 | +0.19 | -0.01 |
| hd | inv_8 | A to Y | rise | delvto | tt_m40 | +2.65 | +1.64 | +4.76 | +3.13 |
| hd | inv_8 | A to Y | fall | delvto | tt_m40 | -0.02 | -11.88 | +0.08 | -0.01 |
| hd | inv_8 | A to Y | rise | idmult | tt_m40 | +1.07 | +0.81 | +2.57 | +2.57 |
| hd | inv_8 | A to Y | fall | idmult | tt_m40 | +0.02 | -1.24 | +0.15 | -0.01 |
| hd | inv_8 | A to Y | rise | mulu0 | tt_025 | +1.65 | +1.28 | +2.71 | +2.63 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_025 | +0.00 | -9.45 | +0.19 | +0.04 |
| hd | inv_8 | A to Y | rise | delvto | tt_025 | +2.32 | +1.61 | +4.58 | +2.61 |
| hd | inv_8 | A to Y | fall | delvto | tt_025 | -0.04 | -37.61 | +0.04 | +0.01 |
| hd | inv_8 | A to Y | rise | idmult | tt_025 | +1.22 | +1.07 | +2.57 | +2.56 |
| hd | inv_8 | A to Y | fall | idmult | tt_025 | +0.00 | -6.41 | +0.15 | +0.04 |
| hd | inv_8 | A to Y | rise | mulu0 | tt_100 | +1.99 | +1.38 | +2.62 | +2.55 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_100 | -0.00 | -19.16 | +0.21 | +0.00 |
| hd | inv_8 | A to Y | rise | delvto | tt_100 | +2.02 | +1.38 | +4.84 | +2.09 |
| hd | inv_8 | A to Y | fall | delvto | tt_100 | -0.07 | -43.18 | +0.05 | +0.04 |
| hd | inv_8 | A to Y | rise | idmult | tt_100 | +1.62 | +1.25 | +2.63 | +2.58 |
| hd | inv_8 | A to Y | fall | idmult | tt_100 | -0.00 | -13.36 | +0.17 | +0.01 |
| hd | inv_8 | A to Y | rise | mulu0 | tt_125 | +2.08 | +1.41 | +3.06 | +2.51 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_125 | -0.00 | -93.23 | +0.20 | -0.00 |
| hd | inv_8 | A to Y | rise | delvto | tt_125 | +1.90 | +1.34 | +5.12 | +1.93 |
| hd | inv_8 | A to Y | fall | delvto | tt_125 | -0.08 | -178.64 | +0.05 | -0.03 |
| hd | inv_8 | A to Y | rise | idmult | tt_125 | +1.71 | +1.28 | +2.63 | +2.56 |
| hd | inv_8 | A to Y | fall | idmult | tt_125 | -0.00 | -65.80 | +0.15 | -0.00 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_m40 | +1.19 | +0.87 | +2.42 | +2.40 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_m40 | +0.02 | -0.47 | +0.13 | -0.00 |
| hdll | inv_8 | A to Y | rise | delvto | tt_m40 | +2.15 | +1.37 | +3.51 | +2.74 |
| hdll | inv_8 | A to Y | fall | delvto | tt_m40 | -0.02 | -5.27 | +0.08 | -0.01 |
| hdll | inv_8 | A to Y | rise | idmult | tt_m40 | +1.18 | +0.71 | +2.46 | +2.45 |
| hdll | inv_8 | A to Y | fall | idmult | tt_m40 | +0.02 | -0.38 | +0.15 | -0.00 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_025 | +1.26 | +1.02 | +2.46 | +2.46 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_025 | +0.01 | -1.73 | +0.17 | +0.01 |
| hdll | inv_8 | A to Y | rise | delvto | tt_025 | +2.06 | +1.38 | +3.42 | +2.43 |
| hdll | inv_8 | A to Y | fall | delvto | tt_025 | -0.04 | -8.48 | +0.02 | +0.02 |
| hdll | inv_8 | A to Y | rise | idmult | tt_025 | +1.21 | +0.93 | +2.45 | +2.43 |
| hdll | inv_8 | A to Y | fall | idmult | tt_025 | +0.01 | -1.43 | +0.17 | +0.01 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_100 | +1.49 | +1.20 | +2.47 | +2.45 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_100 | +0.00 | -5.06 | +0.17 | -0.02 |
| hdll | inv_8 | A to Y | rise | delvto | tt_100 | +1.87 | +1.27 | +3.25 | +2.11 |
| hdll | inv_8 | A to Y | fall | delvto | tt_100 | -0.05 | -14.39 | +0.03 | -0.05 |
| hdll | inv_8 | A to Y | rise | idmult | tt_100 | +1.37 | +1.07 | +2.45 | +2.44 |
| hdll | inv_8 | A to Y | fall | idmult | tt_100 | +0.00 | -4.27 | +0.17 | -0.02 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_125 | +1.58 | +1.22 | +2.49 | +2.39 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_125 | +0.00 | -5.43 | +0.16 | +0.03 |
| hdll | inv_8 | A to Y | rise | delvto | tt_125 | +1.82 | +1.24 | +3.26 | +2.01 |
| hdll | inv_8 | A to Y | fall | delvto | tt_125 | -0.07 | -13.27 | +0.02 | +0.02 |
| hdll | inv_8 | A to Y | rise | idmult | tt_125 | +1.39 | +1.14 | +2.48 | +2.46 |
| hdll | inv_8 | A to Y | fall | idmult | tt_125 | +0.01 | -4.57 | +0.15 | +0.03 |

Derate audit at 25 C (`mostrain audit`). The judged entry is the smallest slew into the largest load. The slow-input entries take the largest slew and gate nothing.

| library | hook | cell | arc | edge | d | judged % | expected % | verdict | slew, lightest load % | slew, heaviest load % |
|---|---|---|---|---|---:|---:|---:|---|---:|---:|
| hd | mulu0 | inv_8 | A to Y | rise | 0.9750 | +2.63 | +2.57 | pass | +1.69 | +1.68 |
| hd | mulu0 | inv_8 | A to Y | fall | 0.9750 | +0.04 | +0.00 | pass | under 2 ps | -0.00 |
| hd | delvto | inv_8 | A to Y | rise | 0.9750 | +2.61 | +2.57 | pass | +4.58 | +1.93 |
| hd | delvto | inv_8 | A to Y | fall | 0.9750 | +0.01 | +0.00 | pass | under 2 ps | -0.01 |
| hd | idmult | inv_8 | A to Y | rise | 0.9750 | +2.56 | +2.57 | pass | +1.15 | +1.51 |
| hd | idmult | inv_8 | A to Y | fall | 0.9750 | +0.04 | +0.00 | pass | under 2 ps | -0.00 |
| hdll | mulu0 | inv_8 | A to Y | rise | 0.9761 | +2.46 | +2.45 | pass | +1.19 | +1.44 |
| hdll | mulu0 | inv_8 | A to Y | fall | 0.9761 | +0.01 | +0.00 | pass | under 2 ps | +0.03 |
| hdll | delvto | inv_8 | A to Y | rise | 0.9761 | +2.43 | +2.45 | pass | +3.42 | +1.68 |
| hdll | delvto | inv_8 | A to Y | fall | 0.9761 | +0.02 | +0.00 | pass | under 2 ps | +0.00 |
| hdll | idmult | inv_8 | A to Y | rise | 0.9761 | +2.43 | +2.45 | pass | +0.97 | +1.41 |
| hdll | idmult | inv_8 | A to Y | fall | 0.9761 | +0.01 | +0.00 | pass | under 2 ps | +0.03 |
