# Timing

## Runs

| run | what | wall time |
|---|---|---|
| CI run of commit b5c59ec | `.ci/run` in a fresh clone with an empty HOME and `JOBS=2`, held to two cores with `taskset -c 0,1` while other work ran on the remaining six | 1184 s in all |
| main job of commit f0b523c | `make` with `JOBS=6` on six cores, beside the CI run of commit 993c659 on the other two | 256 s, nearly all of it `mostrain run` |
| CI run of commit 3d38540 | `.ci/run` in a fresh clone with an empty HOME and `JOBS=2`, nominal inv_8 only | 383 s in all |

| stage of the CI run of b5c59ec | time |
|---|---|
| install (venv and PyPI packages) | 38 s |
| build the CI sample (`mostrain -j 2 run`) | 578 s |
| of which extraction of twelve cells | 17.8 s |
| of which calibration of both libraries and the ten-percent points | 14.0 s |
| of which 8 nominal and 24 hooked inv_8 jobs | 521 s |
| of which playback and capacitance checks | 19.2 s |
| tests (`pytest`, 460 tests) | 209 s |
| sign-off of `ci_hd`, `ci_hdll` and the hooked CI configurations for three hooks, with their faults | 359 s |

Each hooked sign-off run took about 75 to 100 s, of which the faults check took 46 to 61 s. Each fault rebuilds the derates, the calibration and the netlists of one library and the one inv_8 job at tt_025 that the audit reads.

## inv_8 jobs

A job loads the models once, which took 8 s in an ngspice session on this machine, and then runs 1054 to 1352 transients (see the inv_8 report). In the CI run above a job took 50.0 to 58.3 s, so about 37 ms a transient after the model load.

The time step was chosen by one comparison on hd inv_8 at tt_025, run in one ngspice session per setting on 2026-12-19, at nine points of slew (10 ps, 150 ps, 1.5 ns) and load (0.5 fF, 20 fF, 1 pF) for each output edge. The reference is a largest step of a three-thousandth of the run with `reltol=1e-4`.

| largest step | reltol | time a transient | largest difference from the reference |
|---|---|---|---|
| run / 1000 | 1e-4 | 124 ms | 0.62 % (a 4.1 ps fall transition) |
| run / 1000 | 1e-3 | 122 ms | 2.6 % (the same transition) |
| run / 300 | 1e-3 | 63 ms | 5.3 % (a 14 ps fall transition) |
| run / 200 | 1e-4 | 49 ms | 1.5 % (a 39 ps fall transition) |
| run / 100 | 1e-4 | 37 ms | 2.6 % (a 29 ps fall delay) |
| run / 100 | 1e-5 | 53 ms | 0.39 % (the same delay) |
| run / 50 | 1e-5 | 35 ms | 0.36 % (a 55 ps rise transition) |
| run / 100 | 3e-6 | 55 ms | 0.20 % (the 4.1 ps fall transition) |

With `reltol=1e-5` the truncation error sets the step nearly everywhere, so halving the largest step changes little. The characterisation uses a fiftieth of the run with `reltol=1e-5`, which keeps every figure within 0.4 % of the reference at less than a third of the time of the first setting.

## Estimate for the CI sample on two cores

The CI sample of the design holds all six cells nominal in both libraries at four corners (48 jobs) and inv_8 and xnor2_1 hooked three ways (48 jobs). Only inv_8 is built. The nominal figures of the other cells scale the measured cost per sensitised arc edge, about 600 transients each including grid refinement, at 37 ms a transient plus 8 s of model load per job. hd a2bb2oi_1 at tt_025, run once with twelve sensitisations, took 6178 transients in 250 s, which fits that scale. The dfrtp_1 figure is the design's budget of 0.3 s a transient and about 960 transients, not a measurement. A hooked job runs on the nominal index values and cost 0.6 of its nominal job for inv_8 in the CI run of b5c59ec, and xnor2_1's hooked jobs are taken at the same share.

| cell | sensitisations | nominal job | hooked job |
|---|---|---|---|
| inv_8 | 2 | 47 s (mean of the CI run of b5c59ec) | 28 s (the same run's mean over the three hooks) |
| a2bb2oi_1 | 12 | 250 s (measured at hd tt_025) | not in the hooked sample |
| mux2i_1 | 6 | 130 s | not in the hooked sample |
| xnor2_1 | 4 | 90 s | 54 s |
| einvp_2 | 3 | 70 s | not in the hooked sample |
| dfrtp_1 | sequential | 300 s | not in the hooked sample |

| part of CI | estimate on two cores |
|---|---|
| install | 1 minute (measured) |
| 48 nominal jobs, 887 s per library and corner | 59 minutes |
| 48 hooked jobs | 16 minutes |
| extraction, calibration and the checks of the build | 1 minute (measured) |
| tests | 4 minutes (measured with inv_8 alone) |
| sign-off of the eight CI runs with their faults | 7 minutes (measured with inv_8 alone; more cells add simulation) |

The sample would take about 88 minutes on two cores, over the 60 minutes allowed, and the nominal jobs hold it up. Slowest-state screening and placed index values, which the next cells issue brings, must bring the nominal cost per written entry down from about 4 transients.
