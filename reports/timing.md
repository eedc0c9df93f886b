# Timing

## Runs

| run | what | wall time |
|---|---|---|
| CI run of commit e99e0af on two cores | `.ci/run` in a fresh clone with an empty HOME and `JOBS=2`, held to two cores with `taskset -c 0,1` while the main job below ran on the other six | 2306 s, about 38 minutes, green |
| CI run of commit 321319e on eight cores | the same, on all eight cores with `JOBS=8` and nothing else running | 881 s, about 15 minutes, green |
| main job of commit e99e0af | `make build` on six cores (`taskset -c 2-7`, `JOBS=6`) while the CI run above held the other two | 2040 s, of which characterisation 1904 s |
| `make signoff` of commit e99e0af | the eight full configurations with their faults, two at a time on six cores | about 6.4 minutes |

| stage | CI of e99e0af, two cores | CI of 321319e, eight cores |
|---|---:|---:|
| install (venv and PyPI packages) | 61 s | 50 s |
| build the CI sample (`mostrain -j 2 --sample run`) | 1717 s | 525 s |
| of which characterisation, 24 jobs | 1573 s | 445 s |
| of which the other steps, the labelled-arc check taking 54 s of them | 144 s | 80 s |
| tests (`pytest`, 717 and 714 tests), beside the sign-off | 527 s | 305 s |
| sign-off of `ci_hd`, `ci_hdll` and `ci_hdll_hooked` for three hooks, with their faults, two at a time beside the tests | 513 s | 210 s |
| in all | 2306 s | 881 s |

The tests and the sign-off run side by side after the build, so their stage times overlap. Between the two commits the labelled-arc check came to run its hooks side by side (54 s on two cores before, 21 s on eight after), and the figure test dropped its nominal hdll case.

## Jobs

A job is one library, cell and corner. Its variants run in ngspice sessions of their own, side by side on the cores that the job was given, and each session loads the models once (`doc/method.rst`). `mostrain characterise` gives the dearest job the free cores first. In the CI run of e99e0af on two cores the 24 jobs held their cores for 3113 core-seconds, models loads included, and the characterisation took 1573 s, 1 % over half of that. The critical path on two cores is therefore the whole of the work over two. The longest job, a hdll inv_8 corner with its four variants on one core, took 206 s. On eight cores, in the CI run of 321319e, the jobs held their cores for 3240 core-seconds, 405 s over eight, and the characterisation took 445 s. Its critical path was the four hdll inv_8 corners. Each started when one core was free and ran its four variants on that core for 199 to 212 s, where the same jobs took 64 to 117 s on two to four cores in the main job.

| job in the CI run of e99e0af | cores | seconds a corner, with the model loads |
|---|---:|---:|
| hd a2bb2oi_1, nominal | 1 | 62 to 69 |
| hd mux2i_1, nominal | 1 | 68 to 76 |
| hd xnor2_1, nominal | 1 | 72 to 79 |
| hd inv_8, nominal | 1 | 46 to 51 |
| hdll xnor2_1, nominal and three hooks | 2 | 147 to 169 |
| hdll inv_8, nominal and three hooks | 1 | 198 to 206 |

A session loads the models in 8 to 10 s, and the sessions of one job load side by side. The split into corners costs three more loads per session than one job per cell did, 324 core-seconds in the CI sample, and on two cores that is about 2.7 minutes of the build. On larger machines it buys the critical path.

One transient costs more under a hook than without one. Runs of each hook alone on hdll xnor2_1 at tt_025 with `--no-checks` at commit 5aa4943, 982 transients each and one core each, took 51.0 s under mulu0 and 49.8 s under delvto with KLU, and 68.7 s under idmult with the sparse solver. A nominal run of the same cell at tt_025 alone, on the working tree before commit a029b06, took 64.8 s for 1362 transients. A transient thus costs about 48 ms nominal, 51 to 52 ms under mulu0 and delvto and 70 ms under idmult, and these figures rank the jobs (`COST` in `mostrain/cli.py`).

## Entries per job

Index values per related pin and output edge replaced one grid per cell. On the same cells, in the main job of commit 34b4b0d before and in the main job of commit e99e0af after, with nominal and the three hooks in every job, the entries and transients of the four corners summed, transients counted per variant without the drift runs:

| library | cell | entries before | entries after | change | transients before | transients after | change | per entry before | per entry after | largest check before, nominal | largest check after, nominal | largest check after, hooks |
|---|---|---:|---:|---:|---:|---:|---:|---|---|---:|---:|---:|
| hd | a2bb2oi_1 | 4160 | 2518 | -39 % | 7388 | 4795 | -35 % | 1.55 to 1.60 | 1.57 to 1.58 | 0.26 | 0.36 | 0.36 |
| hd | inv_8 | 2048 | 1629 | -20 % | 3426 | 2663 | -22 % | 1.57 to 1.72 | 1.55 to 1.65 | 0.40 | 0.40 | 0.40 |
| hd | mux2i_1 | 4160 | 3277 | -21 % | 6632 | 5109 | -23 % | 1.48 to 1.51 | 1.42 to 1.45 | 0.29 | 0.29 | 0.30 |
| hd | xnor2_1 | 5056 | 3726 | -26 % | 7048 | 5224 | -26 % | 1.31 to 1.37 | 1.31 to 1.35 | 0.29 | 0.29 | 0.29 |
| hdll | a2bb2oi_1 | 3528 | 2239 | -37 % | 6544 | 4356 | -33 % | 1.57 to 1.67 | 1.54 to 1.59 | 0.30 | 0.30 | 0.34 |
| hdll | inv_8 | 2048 | 1684 | -18 % | 3378 | 2562 | -24 % | 1.50 to 1.93 | 1.44 to 1.54 | 0.45 | 0.28 | 0.29 |
| hdll | mux2i_1 | 3672 | 2820 | -23 % | 5880 | 4408 | -25 % | 1.44 to 1.54 | 1.40 to 1.44 | 0.24 | 0.27 | 0.28 |
| hdll | xnor2_1 | 3920 | 3080 | -21 % | 5688 | 4354 | -23 % | 1.35 to 1.42 | 1.32 to 1.35 | 0.32 | 0.32 | 0.33 |

Over all 32 jobs the entries fell from 28592 to 20973 (-27 %) and the transients from 45984 to 33471 (-27 %). The largest check is the largest miss of a centre or edge check as a share of the arc bound, over the four corners. Before, the hooks' largest check was 0.411 over all jobs, and per job it was not kept. After, no job has a check past half the bound (0.5), and the largest is 0.40 (hd inv_8 at tt_m40). The per-job figures are in `reports/cells.md`, which `mostrain summary` writes.

## Tests

Tests that need transients read the build or run a handful of points, and no test repeats a whole job. On one core (`taskset -c 7`) beside the CI run of commit 47bcfd4 on two others, the 716 tests as this commit holds them took 296 s on the CI sample build, within the five minutes that this release aims at. The ten slowest:

| test | seconds |
|---|---:|
| test_report.py::test_a_drift_derate_equals_a_second_simulation | 22.1 |
| test_inner_stage.py::test_the_audit_predicts_the_fall_arc_behind_a_weaker_inner_pull_up | 19.5 |
| test_rebuild.py::test_a_fault_rebuild_of_the_clean_tree_gives_the_full_builds_entries[xnor2_1-labelled] | 18.2 |
| test_figures.py, the second simulation of hdll idmult inv_8 (its fixture) | 16.9 |
| test_figures.py, the second simulation of hd nominal inv_8 (its fixture) | 14.9 |
| test_figures.py, the second simulation of hdll delvto inv_8 (its fixture) | 13.7 |
| test_capacitance.py::test_replica_with_overlap_capacitance_fails | 13.0 |
| test_cli.py::test_failing_ngspice_run | 12.3 |
| test_devices.py::test_hooked_copies_at_their_defaults_equal_the_kit_devices | 11.9 |
| test_side_states.py::test_a2bb2oi_side_states_differ | 11.5 |

Most of each is one or two model loads of 8 to 10 s. In the CI run of 321319e on eight cores the 714 tests of that commit took 304 s on one process beside the sign-off, and the ten-percent test, which then ran its own calibration, was the slowest at 22.8 s. It now reads the build's ten-percent table and runs only its own sweep.

## Budget

The CI run of e99e0af took 38.4 minutes on two cores, within the 40 that this release aims at and the 60 within which `.ci/run` must end.

The design's CI sample adds the nominal jobs of einvp_2 and dfrtp_1 in hd. einvp_2 is taken at three quarters of hd xnor2_1's nominal jobs in the CI run of e99e0af, since it has three timing groups against xnor2_1's four, and dfrtp_1 at the design's figure of about 150 s a corner (about 1500 transients of about 0.1 s). Both are scalings and figures of the design, not measurements.

| part of CI | core-seconds | on two cores |
|---|---:|---:|
| the CI run of e99e0af | | 38.4 min (measured) |
| 4 nominal jobs of einvp_2 in hd | 225 | 1.9 min (scaled) |
| 4 nominal jobs of dfrtp_1 in hd | 600 | 5.0 min (design figure) |
| the sign-off of the two cells in `ci_hd` | about 60 | 0.5 min (scaled from its four cells) |

The design's CI sample would take about 45.8 minutes on two cores, 0.8 minutes over the 45 that the design aims at. What holds it up is the model load of every session, 8 to 10 s, paid once per corner and variant (about 2.7 minutes of the two-core build, against one load per cell before), and the sign-off and the tests after the build, which take 8.6 minutes together on two cores. `mostrain:budget:ci` stays on the pending list with these figures.
