# Calibration of the mulu0 and delvto hooks

Written by `mostrain calibrate` in the build at commit f0b523c. Each hooked device is searched at |Vgs| = |Vds| = 1.8 V, Vbs = 0, 25 C and process tt until its saturation current over the kit device's equals the derate to 1e-06. The mulu0 and the added delvto are searched separately, so each hook holds the derate on its own.

## Ten percent loss

Each row gives the mulu0 and the added delvto that lose 10 % at 25 C and, with those values held, the current over the kit device's at 100 C.

| device | W (um) | L (um) | mulu0 | added delvto (mV) | mulu0 ratio at 100 C | delvto ratio at 100 C |
|---|---|---|---|---|---|---|
| pfet_01v8_hvt | 1 | 0.15 | 0.8583 | -61.25 | 0.9037 | 0.9176 |
| pfet_01v8_hvt | 1 | 0.18 | 0.8814 | -53.20 | 0.8989 | 0.9113 |
| nfet_01v8 | 0.65 | 0.15 | 0.7903 | 76.76 | 0.8859 | 0.8985 |

The talk "Layout-Dependent Proximity Effects in Deep Nanoscale CMOS" needed MU0 at 0.45 for a 10 % loss, and the device lost 5 % more at 100 C. On sky130 the pfet_01v8_hvt at W 1 L 0.15 needs mulu0 at 0.858 for the same loss and carries 0.9037 of the kit device's current at 100 C.

## Libraries

| library | fingers | unique points | mulu0 | added delvto (mV) | most steps |
|---|---|---|---|---|---|
| hd | 42 | 27 | 0.8600 to 0.9813 | -62.15 to -7.95 | 4 |
| hdll | 42 | 22 | 0.8851 to 0.9835 | -49.28 to -7.05 | 4 |
