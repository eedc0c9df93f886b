# Delay change by hook

Delay change of each hook against nominal, hooked over nominal less one, at every table entry whose nominal delay is 2 ps or more. The entry column is the smallest slew into the largest load, where the output stage sets the delay. Written by `mostrain report` from the tables of the build at commit 024433f.

| library | cell | arc | edge | hook | corner | median % | least % | greatest % | entry % |
|---|---|---|---|---|---|---:|---:|---:|---:|
| hd | inv_8 | A to Y | rise | mulu0 | tt_m40 | +1.24 | +1.12 | +2.72 | +2.72 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_m40 | +0.01 | -1.33 | +0.19 | -0.01 |
| hd | inv_8 | A to Y | rise | delvto | tt_m40 | +2.60 | +1.67 | +4.76 | +3.13 |
| hd | inv_8 | A to Y | fall | delvto | tt_m40 | -0.02 | -8.93 | +0.10 | -0.01 |
| hd | inv_8 | A to Y | rise | idmult | tt_m40 | +0.98 | +0.81 | +2.57 | +2.57 |
| hd | inv_8 | A to Y | fall | idmult | tt_m40 | +0.01 | -0.84 | +0.15 | -0.01 |
| hd | inv_8 | A to Y | rise | mulu0 | tt_025 | +1.62 | +1.23 | +2.68 | +2.63 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_025 | +0.00 | -6.60 | +0.19 | +0.04 |
| hd | inv_8 | A to Y | rise | delvto | tt_025 | +2.33 | +1.48 | +4.58 | +2.61 |
| hd | inv_8 | A to Y | fall | delvto | tt_025 | -0.05 | -24.70 | +0.04 | +0.01 |
| hd | inv_8 | A to Y | rise | idmult | tt_025 | +1.17 | +1.05 | +2.60 | +2.56 |
| hd | inv_8 | A to Y | fall | idmult | tt_025 | +0.00 | -4.73 | +0.15 | +0.04 |
| hd | inv_8 | A to Y | rise | mulu0 | tt_100 | +1.97 | +1.37 | +2.63 | +2.55 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_100 | -0.00 | -46.06 | +0.20 | +0.00 |
| hd | inv_8 | A to Y | rise | delvto | tt_100 | +2.01 | +1.35 | +4.84 | +2.09 |
| hd | inv_8 | A to Y | fall | delvto | tt_100 | -0.07 | -100.65 | +0.05 | +0.04 |
| hd | inv_8 | A to Y | rise | idmult | tt_100 | +1.55 | +1.24 | +2.65 | +2.58 |
| hd | inv_8 | A to Y | fall | idmult | tt_100 | -0.00 | -32.06 | +0.15 | +0.01 |
| hd | inv_8 | A to Y | rise | mulu0 | tt_125 | +2.05 | +1.39 | +3.06 | +2.51 |
| hd | inv_8 | A to Y | fall | mulu0 | tt_125 | -0.01 | -28.46 | +0.20 | -0.00 |
| hd | inv_8 | A to Y | rise | delvto | tt_125 | +1.92 | +1.28 | +5.12 | +1.93 |
| hd | inv_8 | A to Y | fall | delvto | tt_125 | -0.09 | -55.05 | +0.03 | -0.03 |
| hd | inv_8 | A to Y | rise | idmult | tt_125 | +1.67 | +1.27 | +2.67 | +2.56 |
| hd | inv_8 | A to Y | fall | idmult | tt_125 | -0.00 | -20.42 | +0.16 | -0.00 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_m40 | +1.03 | +0.86 | +2.40 | +2.40 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_m40 | +0.03 | -1.21 | +0.15 | -0.00 |
| hdll | inv_8 | A to Y | rise | delvto | tt_m40 | +2.14 | +1.33 | +3.51 | +2.74 |
| hdll | inv_8 | A to Y | fall | delvto | tt_m40 | -0.02 | -17.91 | +0.08 | -0.01 |
| hdll | inv_8 | A to Y | rise | idmult | tt_m40 | +0.99 | +0.72 | +2.45 | +2.45 |
| hdll | inv_8 | A to Y | fall | idmult | tt_m40 | +0.02 | -0.93 | +0.14 | -0.00 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_025 | +1.19 | +1.02 | +2.47 | +2.46 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_025 | +0.01 | -11.40 | +0.16 | +0.01 |
| hdll | inv_8 | A to Y | rise | delvto | tt_025 | +2.04 | +1.31 | +3.42 | +2.43 |
| hdll | inv_8 | A to Y | fall | delvto | tt_025 | -0.05 | -52.12 | +0.03 | +0.02 |
| hdll | inv_8 | A to Y | rise | idmult | tt_025 | +1.06 | +0.93 | +2.45 | +2.43 |
| hdll | inv_8 | A to Y | fall | idmult | tt_025 | +0.01 | -9.38 | +0.15 | +0.01 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_100 | +1.47 | +1.13 | +2.49 | +2.45 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_100 | +0.01 | -28.17 | +0.16 | -0.02 |
| hdll | inv_8 | A to Y | rise | delvto | tt_100 | +1.88 | +1.21 | +3.25 | +2.11 |
| hdll | inv_8 | A to Y | fall | delvto | tt_100 | -0.07 | -76.53 | +0.02 | -0.05 |
| hdll | inv_8 | A to Y | rise | idmult | tt_100 | +1.26 | +1.07 | +2.47 | +2.44 |
| hdll | inv_8 | A to Y | fall | idmult | tt_100 | +0.00 | -23.65 | +0.16 | -0.02 |
| hdll | inv_8 | A to Y | rise | mulu0 | tt_125 | +1.56 | +1.18 | +2.50 | +2.39 |
| hdll | inv_8 | A to Y | fall | mulu0 | tt_125 | +0.01 | -17.67 | +0.16 | +0.03 |
| hdll | inv_8 | A to Y | rise | delvto | tt_125 | +1.79 | +1.22 | +3.26 | +2.01 |
| hdll | inv_8 | A to Y | fall | delvto | tt_125 | -0.07 | -43.15 | +0.04 | +0.02 |
| hdll | inv_8 | A to Y | rise | idmult | tt_125 | +1.35 | +1.11 | +2.54 | +2.46 |
| hdll | inv_8 | A to Y | fall | idmult | tt_125 | +0.01 | -14.97 | +0.16 | +0.03 |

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
