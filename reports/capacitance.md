# Capacitance check

Written by `mostrain capacitance` in the build at commit 56650d9. The capacitances come from one AC analysis at 1 MHz at corner tt_025, which took 1.3 s.

| device | hook | bias point | Cgg (fF) | Cgd (fF) | Cdd (fF) | Css (fF) | Cgg change (%) | Cgd change (%) | Cdd change (%) | Css change (%) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| pfet_01v8_hvt | plain | off | 0.6108 | 0.0734 | 0.4985 | 0.7556 |  |  |  |  |
| pfet_01v8_hvt | plain | saturation | 1.1175 | 0.0738 | 0.4982 | 1.1717 |  |  |  |  |
| pfet_01v8_hvt | plain | linear | 1.3433 | 0.6032 | 1.3465 | 1.0014 |  |  |  |  |
| pfet_01v8_hvt | mulu0 | off | 0.6108 | 0.0734 | 0.4985 | 0.7556 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |
| pfet_01v8_hvt | mulu0 | saturation | 1.1208 | 0.0734 | 0.4982 | 1.1842 | +0.2972 | -0.4836 | -0.0093 | +1.0641 |
| pfet_01v8_hvt | mulu0 | linear | 1.3432 | 0.6026 | 1.3599 | 1.0126 | -0.0063 | -0.0958 | +0.9931 | +1.1233 |
| pfet_01v8_hvt | delvto | off | 0.6258 | 0.0734 | 0.4985 | 0.7545 | +2.4618 | +0.0180 | +0.0016 | -0.1517 |
| pfet_01v8_hvt | delvto | saturation | 1.1179 | 0.0734 | 0.4981 | 1.1783 | +0.0354 | -0.4923 | -0.0115 | +0.5605 |
| pfet_01v8_hvt | delvto | linear | 1.3402 | 0.5977 | 1.3493 | 1.0106 | -0.2272 | -0.9043 | +0.2043 | +0.9251 |
| pfet_01v8_hvt | idmult | off | 0.6108 | 0.0734 | 0.4985 | 0.7556 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |
| pfet_01v8_hvt | idmult | saturation | 1.1175 | 0.0738 | 0.4982 | 1.1717 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |
| pfet_01v8_hvt | idmult | linear | 1.3433 | 0.6032 | 1.3465 | 1.0014 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |
| nfet_01v8 | plain | off | 0.5696 | 0.1601 | 0.4935 | 0.7484 |  |  |  |  |
| nfet_01v8 | plain | saturation | 0.8586 | 0.1618 | 0.4931 | 0.9463 |  |  |  |  |
| nfet_01v8 | plain | linear | 0.9829 | 0.4623 | 0.9871 | 0.8063 |  |  |  |  |
| nfet_01v8 | mulu0 | off | 0.5696 | 0.1601 | 0.4935 | 0.7484 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |
| nfet_01v8 | mulu0 | saturation | 0.8598 | 0.1617 | 0.4930 | 0.9541 | +0.1490 | -0.0555 | -0.0125 | +0.8267 |
| nfet_01v8 | mulu0 | linear | 0.9828 | 0.4622 | 1.0082 | 0.8257 | -0.0098 | -0.0154 | +2.1429 | +2.4054 |
| nfet_01v8 | delvto | off | 0.5779 | 0.1601 | 0.4935 | 0.7472 | +1.4596 | +0.0084 | +0.0020 | -0.1605 |
| nfet_01v8 | delvto | saturation | 0.8578 | 0.1617 | 0.4930 | 0.9488 | -0.0900 | -0.0577 | -0.0217 | +0.2579 |
| nfet_01v8 | delvto | linear | 0.9811 | 0.4596 | 0.9953 | 0.8166 | -0.1804 | -0.5747 | +0.8331 | +1.2725 |
| nfet_01v8 | idmult | off | 0.5696 | 0.1601 | 0.4935 | 0.7484 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |
| nfet_01v8 | idmult | saturation | 0.8586 | 0.1618 | 0.4931 | 0.9463 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |
| nfet_01v8 | idmult | linear | 0.9829 | 0.4623 | 0.9871 | 0.8063 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |

| replica of | device sizes | largest magnitude (fF) |
|---|---:|---:|
| nfet_01v8 | 3 | 0 |
| pfet_01v8_hvt | 10 | 0 |
| special_nfet_01v8 | 1 | 0 |

Every idmult capacitance is within 0.1 % of the plain finger's, and every replica capacitance is below 1e-21 F.
