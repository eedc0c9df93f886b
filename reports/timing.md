# Timing

## Runs

| run | what | wall time |
|---|---|---|
| CI run of commit f93cb10 | `.ci/run` in a fresh clone with an empty HOME and `JOBS=2`, held to two cores with `taskset -c 0,1` while other work ran on the remaining six | 2191 s in all, green |
| CI run of commit d2783bf | the same, before centres were estimated and before each corner started from a reset; it ended in SIGNOFF FAIL on one leakage state of hdll a2bb2oi_1, which the reset mends | 1649 s to build the sample, 216 s of tests |
| main job of commit 024433f | `make` in a fresh clone with an empty HOME on all eight cores of this machine, with the default `JOBS` of eight | 540 s, of which `mostrain run` took 507 s |

| stage of the CI run of f93cb10 | time |
|---|---|
| install (venv and PyPI packages) | 30 s |
| build the CI sample (`mostrain -j 2 run`) | 1331 s |
| of which extraction of twelve cells | 14.8 s |
| of which calibration of both libraries and the ten-percent points | 10.8 s |
| of which 8 nominal sessions (four cells, two libraries) and 6 hooked inv_8 sessions, 56 tables in all | 1274 s |
| of which playback and capacitance checks | 23.7 s |
| tests (`pytest`, 517 tests) | 252 s |
| sign-off of `ci_hd`, `ci_hdll` and the hooked CI configurations for three hooks, with their faults | 577 s |

## Sessions

A job is one ngspice session for one library, cell and hook, which loads the models once and runs the four corners in turn. In the CI run of f93cb10 on two cores the model load took 4.8 to 7.8 s, and the session times, with the load, were:

| cell | hd nominal | hdll nominal | hd hooked, mulu0, delvto, idmult | hdll hooked, mulu0, delvto, idmult |
|---|---:|---:|---:|---:|
| inv_8 | 116 s | 95 s | 119, 121, 209 s | 131, 146, 177 s |
| xnor2_1 | 211 s | 157 s | not hooked yet | not hooked yet |
| a2bb2oi_1 | 258 s | 197 s | not in the hooked sample | not in the hooked sample |
| mux2i_1 | 213 s | 188 s | not in the hooked sample | not in the hooked sample |

The 56 tables of that run took 61854 transients in 2249 s of corner time, 36 ms a transient. Transients per written entry ran from 1.34 to 1.71 in the nominal jobs and from 1.47 to 1.70 in the hooked ones, against 4.1 on the first inv_8 build; `reports/cells.md` gives them per job. The CI run of d2783bf, which ran the centre of every cell, took 1649 s to build the same sample.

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

## Estimate for the CI sample of the design

The CI sample of the design holds all six cells nominal in both libraries at four corners and inv_8 and xnor2_1 under each hook. The estimate below adds, to the measured sessions above, the parts that are not built. einvp_2 is taken at three quarters of xnor2_1's nominal session, since it has three timing groups (A to Z, enable, disable) against xnor2_1's four; this is a scaling, not a measurement. dfrtp_1 is the design's figure of 300 s per corner, not a measurement. The hooked xnor2_1 sessions are xnor2_1's nominal session times the ratio of inv_8's hooked sessions to its nominal one in the same library (1.29 for hd, 1.59 for hdll).

| part of CI | core time | on two cores |
|---|---:|---:|
| install | | 0.5 min (measured) |
| 8 nominal sessions of the four built cells | 1435 s (measured) | 12.0 min |
| 2 nominal sessions of einvp_2 | 275 s (scaled) | 2.3 min |
| 2 nominal sessions of dfrtp_1 | 2400 s (design figure) | 20.0 min |
| 6 hooked sessions of inv_8 | 903 s (measured) | 7.5 min |
| 6 hooked sessions of xnor2_1 | 1566 s (scaled) | 13.1 min |
| extraction, calibration and the checks of the build | | 1.0 min (measured) |
| tests | | 4.2 min (measured) |
| sign-off of the eight CI runs with their faults | | 9.6 min measured; about 14 min with the cells not built and the rebuild of the far-edge fault |

The sample would take about 75 minutes on two cores, over the 45 minutes that the design aims at. dfrtp_1 holds it up first, at 20 minutes from the design's figure of 960 transients of 0.3 s per corner, and the hooked xnor2_1 sessions next, at about 13 minutes. Without those two parts the sample comes to about 42 minutes.
