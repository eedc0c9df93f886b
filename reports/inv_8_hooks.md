# inv_8 under the three hooks

The tables and checks below come from the main job of commit f0b523c (`make build` with `JOBS=6` on six cores of this machine, while a CI run used the other two). The sign-off figures come from the CI run of commit b5c59ec in a fresh clone (`.ci/run` on two cores with `JOBS=2` and an empty HOME), whose product code equals that of f0b523c. The derate model, the calibration and the hooks are described in `doc/hooks.rst`.

## Derates

K is 0.02031780551, sized on hd einvp_2 F6, the worst of the 84 PMOS fingers of the twelve cells. The eight PMOS fingers of inv_8 lose 1.7 to 4.9 % in hd and 1.7 to 4.5 % in hdll. Only the two end fingers of the island, whose outer diffusion is 0.26 um (hd) or 0.27 um (hdll) long, carry an LOD term. The stress of the six inner fingers is below zero, so they keep the well term alone, 1.7 %, which is the same for all eight fingers since all sit 0.18 um from the well edge. The width-weighted derate of the pull-up is 0.9750 in hd and 0.9761 in hdll, so the audit expects a rise 2.57 % and 2.45 % slower.

## Checks of the main job

| check | result |
|---|---|
| hook playback | 48 hooked fingers (8 per library and hook) carry their derate within 0.2 % |
| capacitance | idmult equals the plain finger to four decimals at all three bias points, and the replica alone shows no capacitance at any of the 14 device sizes of the six cells (`reports/capacitance.md`) |
| derate audit | passes on both edges for every library and hook (`reports/hooks.md`) |

At the audit's entry (10 ps into the heaviest load) the three hooks slow the rise by 2.43 to 2.63 %, against 2.45 to 2.57 % expected, and move the fall by 0.04 % at most. Away from that entry they part. At the largest slew into the lightest load the delvto hook slows the rise by 4.58 % in hd, close to twice its calibrated loss, and idmult by 1.15 %. On slow inputs into light loads the weaker pull-up lets the fall finish early, by up to 11.9 % under delvto at tt_m40. These are study figures and gate nothing.

## Sign-off

Every hooked CI run ended in SIGNOFF OPEN, open only on the rows of xnor2_1, which is not characterised yet. The full configurations `hd_hooked` and `hdll_hooked`, run on this machine for each hook on the build of f0b523c, ended the same way, open only on the five cells not yet characterised.

| configuration | arcs items passed | largest arc error | faults caught |
|---|---|---|---|
| ci_hd_hooked-mulu0 | 52 of 52 | 2.41 % (tt_125, rise slew between points) | 2 of 2 |
| ci_hd_hooked-delvto | 52 of 52 | 2.27 % (tt_125, rise slew between points) | 2 of 2 |
| ci_hd_hooked-idmult | 52 of 52 | 2.38 % (tt_125, rise slew between points) | 2 of 2 |
| ci_hdll_hooked-mulu0 | 52 of 52 | 1.87 % (tt_100, fall delay between points) | 2 of 2 |
| ci_hdll_hooked-delvto | 52 of 52 | 1.93 % (tt_100, fall delay between points) | 2 of 2 |
| ci_hdll_hooked-idmult | 52 of 52 | 1.86 % (tt_100, fall delay between points) | 2 of 2 |

Under fault F1 the audit's command printed the inv_8 A to Y rise failure, and under F2 the fall failure, for each library and hook. The kit median is not judged on the hooked libraries, since their locked limits mark every corner with a kit table as unlike the kit.

## Hooked tables

A hooked job runs on the index values of the nominal job of the same library and corner, so it costs the table and the centre checks alone.

| library | hook | transients per job | job time | max_capacitance | centres beyond half the arc bound |
|---|---|---|---|---|---|
| hd | nominal | 1054 to 1352 | 35.8 to 49.1 s | 1.041 to 1.243 pF | 4 to 9 |
| hd | mulu0 | 476 to 610 | 22.4 to 28.4 s | 1.013 to 1.210 pF | 6 to 9 |
| hd | delvto | 476 to 610 | 22.8 to 28.4 s | 1.010 to 1.221 pF | 8 to 10 |
| hd | idmult | 476 to 610 | 29.5 to 44.1 s | 1.015 to 1.212 pF | 5 to 9 |
| hdll | nominal | 1058 to 1260 | 37.9 to 47.1 s | 0.7943 to 0.8053 pF | 7 to 10 |
| hdll | mulu0 | 476 to 576 | 25.2 to 29.9 s | 0.7755 to 0.7865 pF | 7 to 11 |
| hdll | delvto | 476 to 576 | 24.5 to 30.0 s | 0.7769 to 0.7914 pF | 7 to 11 |
| hdll | idmult | 476 to 576 | 32.7 to 40.4 s | 0.7750 to 0.7863 pF | 7 to 10 |

The idmult jobs take about 40 % longer than the other hooked jobs, for the eight replicas and their controlled sources. No centre of the 32 tables lies beyond the whole arc bound. The 267 centres beyond half the bound reach at most 0.79 of the whole bound.

## Rebuilt on placed index values

The hooked inv_8 tables were rebuilt on the index values that the nominal jobs place since commit f93cb10, 16 slews by 16 loads in each library and corner. In the main job of commit f93cb10 (`make build` with `JOBS=6` on six cores of this machine) every hooked table met half the arc bound at every check, and the audit passed on both edges for every library and hook. `signoff run` on `hd_hooked` and `hdll_hooked` for each hook, on that build, ended in SIGNOFF OPEN, open only on the cells not characterised under the hooks, and caught both faults in each run. The delay changes of the main job of commit 024433f, whose tables equal these, are in `reports/hooks.md`.
