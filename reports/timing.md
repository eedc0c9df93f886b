# Timing

## Runs

| run | what | wall time |
|---|---|---|
| CI run of commit f5a60f4 on two cores | `.ci/run` in a fresh clone with an empty HOME and `JOBS=2`, held to two cores with `taskset -c 0,1` while the other six stood idle | 1901 s, about 32 minutes, green |
| CI run of commit f5a60f4 on eight cores | the same, on all eight cores with `JOBS=8` and nothing else running | 604 s, about 10 minutes, green |
| CI run of commit e99e0af on two cores | as the first, while the main job below held the other six cores, and before the decks loaded the parts of the kit's library section alone | 2306 s, about 38 minutes, green |
| main job of commit e99e0af | `make build` on six cores (`taskset -c 2-7`, `JOBS=6`) while the CI run of e99e0af held the other two | 2040 s, of which characterisation 1904 s |
| `make signoff` of commit e99e0af | the eight full configurations with their faults, two at a time on six cores | about 6.4 minutes |
| CI run of commit 06e2f34 on two cores | as the first, while the main job of commit a2b29eb below held the other six cores for its first six minutes and `make signoff` for four more | 1531 s, about 26 minutes, green |
| main job of commit a2b29eb | `make build` on six cores while a CI run of a2b29eb held the other two; that run failed at the stress step after its build, and commit 06e2f34 mends the step | 1854 s, of which characterisation 1806 s |
| `make signoff` of commit 06e2f34 | the eight full configurations on the main job of a2b29eb, whose tables no later commit changes | about 3.7 minutes |
| main job of commit 9f905fc | the eight jobs of dfrtp_1 alone (`mostrain -j 6 characterise --cell dfrtp_1`) on six cores, while a CI run of 9f905fc held the other two; the other cells' tables are those of a2b29eb | 2674 s |
| `make signoff` of commit e4edc5a | the steps after characterisation (`liberty` to `report`, about 1.5 minutes) and then the eight full configurations, on the tables above, while the CI run below held two other cores | about 6.5 minutes for the sign-off |
| CI run of commit e4edc5a on two cores | as the first, with dfrtp_1 nominal in the sample of hd, while the main job's sign-off and the step study of dfrtp_1 held the other six cores | 2224 s, about 37 minutes, green |
| CI run of commit 568db72 on two cores | the same work with its reports and documents written, on an otherwise idle machine | 2438 s, about 41 minutes, green |
| main job of commit 9a997b8, all cells but einvp_2 | `mostrain -j 8 characterise` of the other five cells on eight cores, while CI runs and the study runs of this change held two to three of them | 2495 s of characterisation for 40 jobs |
| CI run of commit f7d2a6e on two cores | as the first, while the main job above held the cores | red after 1611 s: the disable check's second simulation read the held current at the very end of its window, which ngspice found out of interval at tt_m40; commit 23a8a75 mends it |
| main job of commit 56650d9, einvp_2 | the eight jobs of einvp_2 (`mostrain -j 6 characterise --cell einvp_2`) on six cores, then the steps from `liberty` to `report` and `make signoff`; the other cells' tables are those of 9a997b8, whose code for them no later commit changes | 439 s of characterisation, about 1.5 minutes of steps and about 6 minutes of sign-off |
| CI run of commit e4a156a on two cores | as the first, on an otherwise idle machine | 1927 s, about 32 minutes, green |
| CI run of commit 0e0ac33 on two cores | the same code with unit tests of the disable check's second simulation added, on an otherwise idle machine | 1668 s, about 28 minutes, green: install 43 s, build 1338 s (characterisation 1266 s), 1307 tests in 215 s beside a sign-off of 287 s |
| main job of commit 27b19d4, paths | `make paths` on six cores on the build of the main job above, while the CI run below held the other two | 135 s |
| CI run of commit 27b19d4 on two cores | as the first, with the path step in the build, while the main job's paths held the other six cores for about two of its minutes | 1745 s, about 29 minutes, green |
| main job of commit 3ce5452, paths | `make paths` on six cores, with the SDF of the 48 hooked mappings read back as well, on an otherwise idle machine | 137 s, which wrote `reports/paths.md` |
| main job of commit 33f402d | the steps up to `hook`, then `mostrain -j 7 characterise` of the five cells other than dfrtp_1 while a run of one dfrtp_1 job and of the constraint check held one or two cores, on the working tree of b32353a with this commit's change to the stored states, which those cells do not use; then `mostrain -j 8 characterise --cell dfrtp_1` at 33f402d while the CI run below held two cores, the steps from `liberty` to `report` and `make signoff`, and then `mostrain -j 6 constraints` at every hook and corner of both libraries at commit 770556c | 1998 s for the 40 jobs of the five cells and 2438 s for the eight jobs of dfrtp_1, 568 to 659 s a job on four cores; the steps took 701 s, of which the paths 402 s and the constraint check 254 s, and the eight full configurations ended in SIGNOFF PASS; the constraint check of 32 libraries took 1218 s on six cores, while the CI run of d5b01b5 held the other two, and wrote `reports/constraints.md` |
| CI run of commit 33f402d on two cores | as the first, while the main job above held all eight cores | 3984 s, about 66 minutes, green: install 60 s, build 3000 s (characterisation 2207 s, constraint check 262 s, paths 467 s), 1650 tests and one listed miss in 382 s beside a sign-off of 924 s, of which the four faults of `ci_hd` took 757 s; the main job's load made it run past the hour |
| CI run of commit d5b01b5 on two cores | as the first, with the falling items of the constraint check bisected over the whole bracket, on an otherwise idle machine until the constraint check of 770556c took the other six cores for its last 15 minutes | 3701 s, about 62 minutes, green: install 55 s, build 2713 s (characterisation 1949 s, constraint check 229 s, paths 480 s), 1650 tests and one listed miss in 430 s beside a sign-off of 932 s, of which the four faults of `ci_hd` took 736 s |
| main job of commit a9ea8cb | the steps from `liberty` to `report` on the tables of the main job of 33f402d, on six cores (`taskset -c 2-7`), then `make signoff`, and hd and hdll signed off again at 2704e54 with the mended disable faults | liberty 13 s, constraint check 176 s, paths 473 s; the eight full configurations ended in SIGNOFF OPEN with the arcs of einvp_2 under their tool rows, and the faults of hd and hdll passed in 374 and 379 s |
| CI run of commit 2704e54 on two cores | as the first, on an otherwise idle machine | 3598 s, about 60 minutes, green: install 90 s, build 2966 s (characterisation 2221 s, constraint check 152 s, paths 537 s for 60 paths), 1676 tests in 337 s beside a sign-off of 542 s. A path of the CI run of 63ccc8a (hd tt_025 six, path 1), whose ngspice session took 14.8 s with its model load in that run, took 29.7 s on an idle core after this one, from the same deck and control lines |
| CI run of commit 6714bd6 on two cores | as the first, with hd's sample at tt_025 alone and dfrtp_1's constraint tables placed per table, while the main job of dfrtp_1 below held the other six cores | 2292 s, about 38 minutes, green: install 24 s, build 1222 s (characterisation 888 s, of which hd dfrtp_1 at tt_025 887 s on one core; constraint check 253 s for 27 items; paths 55 s), 1888 tests in 398 s beside a sign-off of 1046 s, of which the four faults of `ci_hd` took 1016 s |
| main job of commit 977ebfa | the tables of the five other cells from the steps up to `characterise` at 2e3a4ae, whose code for them no later commit changes, on five cores; then dfrtp_1 on six cores (`taskset -c 2-7`) while two CI runs held the other two: nominal and the three hooks together at tt_025 of both libraries, nominal alone at the other corners, and the hooks alone on those nominal tables. The nominal jobs of hd at tt_m40 and of hdll at tt_m40, tt_100 and tt_125 ran at 6714bd6, whose code for them differs only in where the finer-step check runs. The hooks alone of hd at tt_m40, tt_100 and tt_125 were stopped unfinished and run again from the start at 385f943, whose code for them is that of 977ebfa. Then `mostrain liberty`, `mostrain constraints` of the eight nominal libraries, and of the hooked ones in build folders of their own that link the libraries (at tt_025, then hdll and hd at the other three corners), and `make signoff` | 1130 s for the 40 jobs of the five cells on five cores. dfrtp_1 at tt_025 with its hooks took 2915 s (hd) and 2617 s (hdll) on four cores a job, nominal alone 1279 to 1517 s (hd) and 856 to 966 s (hdll) on one core a job, the hooks of hdll alone 4078 to 4199 s and those of hd 1570 to 1713 s on three cores a job, all sharing six cores with every other job. The constraint check of the nominal libraries took 1521 s on five cores and wrote `reports/constraints.md`, and that of the six hooked libraries at tt_025 took 855 s on four cores and wrote `reports/constraints_hooked.md`. The hooked libraries at the other three corners were checked at 385f943, hdll's nine in 2549 s and hd's nine in 1114 s, sharing the cores, and all 243 items of each passed, the worst between points at 0.38 (hdll) and 0.40 (hd) of the arc bound. The two nominal configurations took 13.1 minutes with their faults and the six hooked ones 2.6 minutes, hd's three again once hd dfrtp_1 was written under the hooks at every corner. All eight ended in SIGNOFF OPEN, with einvp_2's arcs under their tool rows, and `mostrain summary` wrote `reports/cells.md` |
| CI run of commit 64d4a01 on two cores | as the first, with the finer-step check at the middle of the first grid, while the main job above held the other six cores | 2245 s, about 37 minutes, green: install 35 s, build 1155 s (characterisation 854 s, constraint check 232 s, paths 40 s), 1916 tests in 440 s beside a sign-off of 1055 s, of which the four faults of `ci_hd` took 1029 s |
| CI run of commit 385f943 on two cores | as the first, while the main job's last jobs and checks held the other six cores | 2112 s, about 35 minutes, green: install 26 s, build 1117 s (characterisation 846 s, constraint check 207 s, paths 39 s), 1916 tests in 364 s beside a sign-off of 969 s |

| stage | CI of f5a60f4, two cores | CI of f5a60f4, eight cores | CI of e99e0af, two cores | CI of 06e2f34, two cores | CI of e4edc5a, two cores | CI of e4a156a, two cores | CI of 27b19d4, two cores |
|---|---:|---:|---:|---:|---:|---:|---:|
| install (venv and PyPI packages) | 69 s | 63 s | 61 s | 46 s | 47 s | 32 s | 27 s |
| build the CI sample (`mostrain --sample run`) | 1521 s | 426 s | 1717 s | 1247 s | 1811 s | 1543 s | 1451 s |
| of which characterisation | 1465 s, 24 jobs | 393 s, 24 jobs | 1573 s, 24 jobs | 1205 s, 28 jobs | 1691 s, 32 jobs | 1445 s, 32 jobs | 1189 s, 32 jobs |
| of which the other steps | 56 s | 33 s | 144 s | 42 s | 120 s, of which the constraint check 76 s | 98 s, of which the constraint check 67 s | 262 s, of which the paths 177 s and the constraint check 52 s |
| tests (`pytest`), beside the sign-off | 266 s, 719 tests | 115 s, 719 tests | 527 s, 717 tests | 205 s, 796 tests | 253 s, 1265 tests | 249 s, 1301 tests | 191 s, 1488 tests |
| sign-off of `ci_hd`, `ci_hdll` and `ci_hdll_hooked` for three hooks, with their faults, two at a time beside the tests | 311 s | 103 s | 513 s | 238 s | 366 s | 352 s | 267 s |
| in all | 1901 s | 604 s | 2306 s | 1531 s | 2224 s | 1927 s | 1745 s |

The tests and the sign-off run side by side after the build, so their stage times overlap. The CI run of e4a156a took 21 % less than that of 568db72, both on an otherwise idle machine. Its hd einvp_2 jobs cost the same core-seconds as before, and its hd dfrtp_1 jobs, whose code did not change, took 196 to 237 s a corner against 223 to 266 s, so most of the difference is the machine's speed. Between e99e0af and f5a60f4 the decks came to load the parts of the kit's library section that the cells' devices use (doc/method.rst, Measurements), which took each session's model load from 8 to 12 s to 0.3 to 1.8 s, and the labelled-arc check came to run its hooks side by side. The other steps of the build fell from 144 s to 56 s. The transients themselves ran 10 to 20 % slower in the CI run of f5a60f4, on an otherwise idle machine, than in that of e99e0af on the same jobs, so runs on this machine differed by that much from one hour to the next.

## Jobs

A job is one library, cell and corner. Its variants run in ngspice sessions of their own, side by side on the cores that the job was given (`doc/method.rst`). `mostrain characterise` gives the dearest job the free cores first. In the CI run of f5a60f4 on two cores the 24 jobs held their cores for 2920 core-seconds with their model loads, and the characterisation took 1465 s, 0.3 % over half of that. The critical path on two cores is therefore the whole of the work over two. On eight cores, in the CI run of the same commit, the jobs held their cores for 2848 core-seconds, 356 s over eight, and the characterisation took 393 s. Its critical path was the four hdll inv_8 corners. Each started when one core was free and kept that core for its four variants, 157 to 169 s, where the same jobs took 64 to 117 s on two to four cores in the main job of e99e0af.

| job in the CI run of f5a60f4 | cores | seconds a corner, with the model loads |
|---|---:|---:|
| hd a2bb2oi_1, nominal | 1 | 58 to 63 |
| hd mux2i_1, nominal | 1 | 65 to 69 |
| hd xnor2_1, nominal | 1 | 74 to 86 |
| hd inv_8, nominal | 1 | 38 to 48 |
| hdll xnor2_1, nominal and three hooks | 2 | 132 to 148 |
| hdll inv_8, nominal and three hooks | 1 | 183 to 211 |

In the CI run of 06e2f34 the four nominal jobs of hd einvp_2 took 60.2, 60.6, 65.2 and 71.7 s on one core each, 258 core-seconds with their loads, and its 28 jobs took 1205 s of characterisation on two cores. With the disable that holds Z at the output threshold, the same jobs took 46.1, 55.0, 73.7 and 81.4 s in the CI run of e4a156a, 256 core-seconds, for 1540 to 1928 transients. In the main job of a2b29eb the four jobs of hd einvp_2 under nominal and the three hooks took 484 s and those of hdll einvp_2 442 s, summed over their corners on two to four cores each (`reports/cells.md`).

In the main job of commit 977ebfa, dfrtp_1's jobs with nominal ran 8263 to 10537 transients a variant at each corner, 94 to 95 % of them constraint runs. Placement gave each constraint table 5 to 16 index values on an axis, 684 to 929 bisections a variant counting every side state, and a point that it added took 9.0 to 9.1 runs against the 16 of an entry of the first grid. Hooks run alone on the nominal tables took 9.3 runs an entry of each side state, 6818 to 7241 transients a variant for hdll and 8910 to 9101 for hd. Every run starts from the circuit of a stored state, which halved the cost of a run against setting the state with edges in each (`doc/method.rst`, Sequential cells).

| jobs of dfrtp_1 | cores | seconds a corner |
|---|---:|---|
| hd, nominal, CI run of 9f905fc (the other six cores ran the main job below) | 1 | 296, 328, 287 and 268 at tt_025, tt_m40, tt_100 and tt_125 |
| hd, nominal and three hooks, main job of 9f905fc | 2 or 4 | 536 (tt_m40, 4 cores), 800 (tt_025, 2), 448 (tt_100, 4), 888 (tt_125, 2) |
| hdll, nominal and three hooks, main job of 9f905fc | 2 or 4 | 556 (tt_m40, 4 cores), 544 (tt_025, 4), 915 (tt_100, 2), 580 (tt_125, 4) |

The main job of 9f905fc ran the eight jobs of dfrtp_1 alone (`mostrain -j 6 characterise --cell dfrtp_1`) in 2674 s on six cores, while a CI run held the other two. The other cells' tables are those of the main job of a2b29eb, whose code for them no later commit changes.

A session now loads its models in 0.3 to 1.8 s, so the split into corners costs little. In the CI run of commit 47bcfd4 on two cores, the last with the whole library section, the loads took 10 to 12 s a session and held 547 core-seconds of the characterisation.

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

An axis now holds up to 24 index values where it held 16 (`doc/method.rst`, Grid). In the main job of a2b29eb against that of e99e0af this changed inv_8 alone among the cells above, whose fall grids had stopped at sixteen loads. Its entries over the four corners rose from 1629 to 1994 in hd and from 1684 to 1842 in hdll, and its transients from 2663 to 2865 and from 2562 to 2675. The other cells ran the same entries and transients. einvp_2 took 4911 entries and 6850 transients in hd and 3871 and 5395 in hdll, with no check past half the bound.

## Paths

The path step of the CI sample times the six-cell design on hd and the pair design on hd and hdll at the four corners, 10 paths of each six-cell library and 2 of each pair library, 56 paths in all, and since commit 61d7123 the bus design's one path on hd at each corner as well. In the CI run of 27b19d4 it took 177 s on two cores, 10 % of the run. Its 56 ngspice processes held a core for 333 s, 67 to 95 s for each six-cell library and 2 to 4 s for each pair library. The rest of the step is Yosys, OpenSTA and the SDF sessions of the 12 nominal mappings and the mapping of the 12 hooked libraries, about a second each. Commit 3ce5452 reads the SDF of the hooked libraries back as well. In the main job of commit 27b19d4 the 96 paths of the 16 nominal libraries and designs took 135 s on six cores, 663 core-seconds of ngspice, and a six-cell path of several stages took 6.8 to 13.6 s. The count of 10 paths per design and library was fixed from these runs, which leave CI 31 minutes short of its 60.

## Tests

Tests that need transients read the build or run a handful of points, and no test repeats a whole job. On one core (`taskset -c 7`) with the machine otherwise idle, the 796 tests of commit 06e2f34 took 85 s on the CI sample build of its CI run, within the five minutes that this release aims at. The ten slowest:

| test | seconds |
|---|---:|
| test_figures.py, the second simulation behind case simulated2 (its fixture) | 10.8 |
| test_figures.py, the second simulation behind case simulated3 (its fixture) | 10.4 |
| test_figures.py, the second simulation behind case simulated1 (its fixture) | 9.6 |
| test_figures.py, the second simulation behind case simulated0 (its fixture) | 9.3 |
| test_models.py::test_the_decks_models_give_the_kit_librarys_currents | 6.0 |
| test_extract.py::test_hd_inv_8_from_the_kit_gds | 4.4 |
| test_rebuild.py::test_a_fault_rebuild_of_the_clean_tree_gives_the_full_builds_entries[xnor2_1-labelled] | 3.0 |
| test_stress.py::test_the_clean_build_is_read_and_finds_the_three_devices | 1.8 |
| test_capacitance.py::test_replica_with_overlap_capacitance_fails | 1.8 |
| test_derate.py::test_picture_is_written_for_a_library | 1.5 |

The four figure cases and the model test load the kit's whole library section on purpose, as the sign-off does, and that load is most of their time. Before the decks loaded the parts alone, the 716 tests of commit 1d502cb took 296 s on one core beside a CI run on two others, most of it in model loads of 8 to 12 s, and the 719 tests of commit f5a60f4 took 83 s on one core.

## Budget

The CI run of e4edc5a took 37.1 minutes on two cores with dfrtp_1 nominal in the sample of hd, within the 45 that the design aims at and the 60 within which `.ci/run` must end. Its four jobs of hd dfrtp_1 took 258, 264, 304 and 306 s at tt_m40, tt_025, tt_100 and tt_125, 1131 core-seconds, where the design had put 600 (about 150 s a corner). These measured jobs replace the design's figure. The other jobs took 2206 core-seconds, against about 2400 in the CI run of 06e2f34, and the characterisation took 1691 s, about half of the 3339 core-seconds with their loads.

| part of CI | core-seconds | on two cores |
|---|---:|---:|
| the four jobs of hd dfrtp_1 | 1131 | 9.4 min |
| the other 28 jobs | 2206 | 18.4 min |
| the constraint check in the build, hd at tt_025 | 76 | 1.3 min, on one core |
| the tests and the sign-off, side by side | | 6.1 min, the sign-off's 366 s |
| the CI run of e4edc5a | | 37.1 min (measured) |

The CI run of e4edc5a shared the machine with the sign-off of the main job and with the step study of dfrtp_1 on the other six cores, and runs on this machine differ by 10 to 20 % from one hour to the next. The CI run of 568db72, the same work with its reports and documents written, took 40.6 minutes on an otherwise idle machine: install 47 s, build 1903 s (characterisation 1783 s, the constraint check 72 s), and 1265 tests in 319 s beside a sign-off of 488 s. Its jobs of hd dfrtp_1 took 223 to 266 s a corner, 976 core-seconds. Both runs stay within the 45 minutes, the second by 4.4 minutes. The slowest test is the flow test of the constraint check, 57 s, which sweeps the built library's setup and hold at a largest step of 1 ps.
