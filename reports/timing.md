# Timing

## Runs

| run | what | wall time |
|---|---|---|
| CI run of commit 4316cf2 | `.ci/run` in a fresh clone with an empty HOME and `JOBS=2`, held to two cores with `taskset -c 0,1` while the other six cores stood nearly idle | 4413 s, about 74 minutes; it ended in SIGNOFF FAIL on one leakage state of hd xnor2_1 under idmult with the KLU solver, which the next commit gives back to the sparse solver (doc/method.rst, Measurements) |
| main job of commit 34b4b0d | the steps of `mostrain run` on six cores (`taskset -c 2-7`, `-j 6`), built in two parts: the characterisation of the working tree that became commit a029b06, then the jobs of a2bb2oi_1 and mux2i_1 again with the code of 34b4b0d, which changes only the screening of groups of several side states and so leaves inv_8 and xnor2_1 as they were | 2853 s for the first characterisation, 2122 s for the second on four cores |
| `make signoff` of commit 34b4b0d | the eight full configurations with their faults, two chains side by side on six cores (`JOBS=3`) | about 13 minutes |

| stage of the CI run of 4316cf2 | time |
|---|---|
| install (venv and PyPI packages) | 55 s |
| build the CI sample (`mostrain -j 2 --sample run`) | 3366 s |
| of which characterisation, eight jobs two at a time | 3228 s |
| of which extraction, calibration, playback, capacitance, the labelled-arc check and the rest | 138 s, of which the labelled-arc check took 43.5 s |
| tests (`pytest`, 701 tests), beside the sign-off | 724 s |
| sign-off of `ci_hd`, `ci_hdll` and the hooked CI configurations for three hooks, with their faults, in two chains beside the tests | 980 s, of which the faults of ci_hdll_hooked-mulu0 took 364 s |

The tests and the sign-off ran side by side after the build, so their stage times overlap.

## Jobs

A job is one library and cell at the four corners, with one ngspice session per variant that loads the models once. In the CI run of 4316cf2 the jobs took, with their model loads:

| job | CI run of 4316cf2 | main job of 34b4b0d |
|---|---:|---:|
| hd inv_8, nominal and three hooks | 934 s | 921 s |
| hdll inv_8, nominal and three hooks | 896 s | 888 s |
| hd xnor2_1, nominal and three hooks | 1660 s | 1714 s |
| hdll xnor2_1, nominal and three hooks | 1304 s | 1350 s |
| hd a2bb2oi_1 | 443 s, nominal only | 2121 s, nominal and three hooks |
| hdll a2bb2oi_1 | 372 s, nominal only | 1766 s, nominal and three hooks |
| hd mux2i_1 | 373 s, nominal only | 1746 s, nominal and three hooks |
| hdll mux2i_1 | 299 s, nominal only | 1538 s, nominal and three hooks |

In the main job every cell is hooked, and its jobs ran six at a time on six cores. In the CI run, a2bb2oi_1 and mux2i_1 are nominal only and two jobs ran at a time.

One transient costs more under a hook than without one. Runs of each hook alone on hdll xnor2_1 at tt_025 with `--no-checks` at commit 5aa4943, 982 transients each and one core each, took 51.0 s under mulu0 and 49.8 s under delvto with KLU, and 68.7 s under idmult with the sparse solver. A nominal run of the same cell at tt_025 alone, on the working tree before commit a029b06, took 64.8 s for 1362 transients. A transient thus costs about 48 ms nominal, 51 to 52 ms under mulu0 and delvto and 70 ms under idmult, so the four variants of a job cost about 4.5 nominal jobs. In the CI run of 4316cf2 idmult took KLU for inv_8 and xnor2_1, and the hdll xnor2_1 job took 1304 s against 1398 s with the sparse solver in the CI run of a029b06, which ran while other builds shared the machine. KLU saved little there and gave one wrong leakage state, so every idmult circuit takes the sparse solver again.

Transients per written entry, counted per variant and without the drift runs, ran from 1.31 to 1.93 over the 32 corner runs of the main job of 34b4b0d, 1.59 over all of them. That meets the bound of 2.0 for hooked tables and misses the goal of 1.2. inv_8, whose grid is held at 16 by 16, is the dearest per entry, because its checks run more centres where any of the sixteen tables of its four variants asks for one.

## Budget

The CI run of 4316cf2 took about 74 minutes on two cores, over the 45 minutes that the design aims at and over the 60 minutes within which `.ci/run` must end. The hooked jobs of xnor2_1 take most of it: 1660 s (hd) and 1304 s (hdll) of the 6281 s that the eight jobs took on the two cores. No fault acts on hd xnor2_1, and its hooked job alone takes about 22 core-minutes, so a hooked sample of inv_8 in hd and of inv_8 and xnor2_1 in hdll would take about 11 minutes off the CI run, while running check points only on the variants whose own estimates ask for them would take a smaller share off every hooked job. Neither is built (`mostrain:budget:ci`).

The CI sample of the design adds the nominal jobs of einvp_2 and dfrtp_1. einvp_2 is taken at three quarters of xnor2_1's nominal job, since it has three timing groups against xnor2_1's four, and dfrtp_1 at the design's figure of 300 s a corner. Both are scalings and figures of the design, not measurements.

| part of CI | on two cores |
|---|---:|
| the CI run of 4316cf2 | 74 min (measured) |
| 2 nominal jobs of einvp_2 | about 4 min (scaled) |
| 2 nominal jobs of dfrtp_1 | 20 min (design figure) |
| the sign-off of the two cells | about 2 min (scaled from the sign-off of the built cells) |

The design's CI sample would take about 100 minutes on two cores.
