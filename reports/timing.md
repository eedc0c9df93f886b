# Timing

## Runs

| run | what | wall time |
|---|---|---|
| CI run of commit 3d38540, 2026-12-19 | `.ci/run` in a fresh clone with an empty HOME and `JOBS=2`, the README's test command `make check` after the install | 383 s in all |
| main job of commit 3d38540, 2026-12-19 | `make` in a fresh clone on all eight cores of this machine, with nothing else running | 75 s, of which `mostrain run` took 53 s |

| stage of the CI run | time |
|---|---|
| install (venv and PyPI packages) | 31 s |
| build the CI sample (`mostrain -j 2 run`) | 236 s |
| of which extraction of twelve cells | 18.6 s |
| tests (`pytest`, 222 tests) | 107 s |
| sign-off of `ci_hd` and `ci_hdll` | 9 s |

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

The CI sample of the design holds all six cells nominal in both libraries at four corners (48 jobs) and inv_8 and xnor2_1 hooked three ways (48 jobs). Only inv_8 is built. The estimate scales the measured cost per sensitised arc edge, about 600 transients each including grid refinement, at 37 ms a transient plus 8 s of model load per job. hd a2bb2oi_1 at tt_025, run once on 2026-12-19 with twelve sensitisations, took 6178 transients in 250 s, which fits that scale. The dfrtp_1 figure is the design's budget of 0.3 s a transient and about 960 transients, not a measurement.

| cell | sensitisations | estimated job |
|---|---|---|
| inv_8 | 2 | 55 s (measured) |
| a2bb2oi_1 | 12 | 250 s (measured at hd tt_025) |
| mux2i_1 | 6 | 130 s |
| xnor2_1 | 4 | 90 s |
| einvp_2 | 3 | 70 s |
| dfrtp_1 | sequential | 300 s |

Nominal jobs come to about 895 s per library and corner, 120 core-minutes for eight. Hooked jobs of inv_8 and xnor2_1 come to about 58 core-minutes. The sample would take about 90 minutes on two cores, which is over the 60 minutes allowed. The refinement's halfway runs on both axes cost about three times the base grid. The next cells therefore need a cheaper refinement, such as checking only cell centres and choosing the axis from the tables already run, and the design's staggered copies per transient.
