# mostrain

mostrain is a study kit for reliability and library engineers who must decide how layout-dependent device shifts go into cell timing. It measures every gate finger of sky130 hd and hdll cells in KLayout, derates PMOS current with one declared model, realises the derate in ngspice 45 through three per-instance hooks, writes NLDM Liberty per hook at -40, 25, 100 and 125 C, and times paths through OpenSTA and ngspice.

This release carries inv_8, xnor2_1, a2bb2oi_1, mux2i_1, the three-state einvp_2 and the flip-flop dfrtp_1 of both libraries from the kit GDS to Liberty at the four corners, nominal and under each of the three hooks. The fingers of all twelve cells are measured, extracted, joined to their devices, derated and calibrated, and their hooked netlists are written. Two small designs are mapped onto every written library by Yosys, and their worst paths on the nominal libraries are timed by OpenSTA and by ngspice. Everything not built yet stands in `signoff/pending`, one row each.

## Fresh machine

| purpose | command |
|---|---|
| the main job on the built-in default (both libraries, all corners) | `make` |
| the tests, as CI runs them | `make check` |

Both create `.venv` and install the package into it on first use. `.ci/run` installs the system packages that are missing and then runs `make check`, which builds the CI sample (`mostrain --sample run`), runs the tests, signs the sample off and prints the pending list. The CI sample holds the characterised cells of hd nominal at tt_025, and inv_8 and xnor2_1 of hdll nominal and under the three hooks at all four corners. `make signoff` signs off the rest, the full libraries of both kits, on the main job.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with the packages of `pyproject.toml` (numpy, klayout 0.30, liberty-parser, matplotlib, pytest) | the flow and its tests |
| Magic 8.3 | C-only extraction |
| ngspice 45 | characterisation and the own checks |
| OpenSTA (`sta`) and Yosys | mapping the designs, timing their paths and writing SDF |
| `signoff` | the project's sign-off |
| the sky130A kit in `$PDK_ROOT` with sky130_fd_sc_hd and sky130_fd_sc_hdll | GDS, netlists, device models and the shipped Liberty headers |

`signoff` is the sign-off that this project needs and does not contain. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

## Flow

`mostrain run` runs every built step in order. Each step can be run alone and reads only what earlier steps wrote under `build/`.

| step | command | writes |
|---|---|---|
| twin check | `mostrain twins` | nothing; fails naming any cell missing from a kit's GDS, netlist or Liberty |
| measure | `mostrain measure` | `build/fingers/LIB/CELL.csv` |
| extract | `mostrain extract` | `build/extracted/LIB/CELL.spice` and `CELL.devices.csv` |
| join | `mostrain join` | `build/joined/LIB/CELL.csv` |
| derate | `mostrain derate` | `build/derates/LIB/CELL.csv` and `build/derates/LIB.png`; prints a histogram per cell |
| devices | `mostrain devices` | `build/devices/hooks.spice` |
| calibrate | `mostrain calibrate` | `build/calibration/LIB.csv`, `ten_percent.csv` and `summary.md` |
| hook | `mostrain hook` | `build/netlists/LIB/HOOK/CELL.spice` |
| characterise | `mostrain characterise` | `build/tables/LIB/HOOK/CORNER/CELL.json`; one job per library, cell and corner runs nominal and its hooks side by side on shared index values |
| liberty | `mostrain liberty` | `build/lib/LIB/HOOK/mostrain_LIB_HOOK__CORNER.lib` |
| disable | `mostrain disable` | `build/checks/disable.json` and `.md`; fails when a three-state disable table misses a second simulation or spreads along its load axis, or when the output's capacitance with the driver off misses a second simulation |
| constraints | `mostrain constraints` | `build/constraints/LIB/HOOK.json`; fails when a flip-flop's setup or hold entry, or any of its constraint and pulse-width tables between its points, misses a sweep or a bisection of the separation in a second simulation |
| playback | `mostrain playback` | `build/checks/playback/LIB.json`; fails when a hooked finger misses its derate |
| capacitance | `mostrain capacitance` | `build/checks/capacitance.json` and `.md`; fails when idmult or the replica carries capacitance |
| stress | `mostrain stress` | `build/checks/stress_cards.json` and `.md`, the LOD and well-proximity parameters of each model bin in use and the terms active in the cells as extracted; fails when a model file, netlist or parameter cannot be read, or when the second reading of one bin differs from ngspice |
| audit | `mostrain audit` | `build/audit/LIB/HOOK.json`; fails when a hooked arc moves against its derate and inner stages |
| labelled | `mostrain labelled` | `build/labelled/LIB/HOOK.json`; fails when a labelled finger's distances or the arc of the labelled asymmetric finger miss |
| paths | `mostrain paths` | `build/paths/HOOK/CORNER/LIB/DESIGN/`, `build/paths/paths.json` and `build/report/paths.md`; maps every design onto every written library that holds its cells, times the worst paths of each nominal library in OpenSTA and ngspice and reads its SDF back (`doc/paths.rst`); fails when a whole path misses OpenSTA by more than 10 % or a stage alone misses `report_dcalc` by more than 5 % and 2 ps |
| report | `mostrain report` | `build/report/hooks.md`, the delay change of each hook per arc and corner, and `build/report/drift.md`, the drift study |
| summary | `mostrain summary` | `build/report/cells.md`, kit medians, arc errors, transients per entry and job times of the characterised cells, and the checks of each hook's jobs; reads the reports of `make signoff` and is not part of `mostrain run` |
| size | `mostrain size` | K in `models/derate.toml`; not part of `mostrain run` |
| pending | `mostrain pending` | prints the open items and fails if an accuracy gate stands among them |

The options `--library`, `--cell`, `--corner` and `--hook` narrow a step, and `--sample` takes the cells and corners of the CI sample that `cells.toml` names under `[sample]`. `-j` sets the number of cores, against which `mostrain characterise` counts each ngspice process of a job. `mostrain calibrate --cell` calibrates the fingers of the named cells again and keeps the other rows of the table. `mostrain characterise --no-checks` runs hooks alone on the nominal index values without their centre and edge checks, and with `--entries audit` or `--entries labelled` it runs only the entries that that check reads, as the rebuilds of the planted faults do. Liberty is not written from such tables. CELL in a file name is the kit's full name, such as `sky130_fd_sc_hd__inv_8`. `make paths` runs the path step alone on a main job's build, and `reports/paths.md` is the report that it wrote on the main job.

## Studies

The studies read a main job's build and are not part of `mostrain run`.

| study | command | writes |
|---|---|---|
| extraction | `python3 -m mostrain.extraction_study` | prints inv_8's A to Y timing of the C-only and the RC extraction |
| constraint time step | `python -m mostrain.sequential_study` | `reports/sequential_step_LIB_CORNER.md`, dfrtp_1's bisection answers under four time steps against a fine reference |
| disable definition | `python -m mostrain.disable_study` | `reports/disable_definition.md`, einvp_2's disable delay at three held levels and three shares of the current |
| clear with the clock high | `python -m mostrain.clear_study` | `reports/clear_clock_high.md`, every side state of dfrtp_1's clear against the state that its table keeps |

## Sign-off

| configuration | judges | run by |
|---|---|---|
| `signoff/hd.toml`, `signoff/hdll.toml` | the nominal libraries of all six cells, with the planted faults of the disable and constraint checks | `make signoff`, which then writes `build/report/cells.md` |
| `signoff/ci_hd_tt_025.toml` | the CI sample of hd, all six cells at tt_025, with the planted faults of the disable and constraint checks | `make check` |
| `signoff/ci_hdll.toml` | the CI sample of hdll, inv_8 and xnor2_1 | `make check` |
| `signoff/hd_hooked.toml`, `signoff/hdll_hooked.toml`, with `-D hook=mulu0`, `delvto` or `idmult` | the hooked libraries of all six cells, with the planted faults | `make signoff` |
| `signoff/ci_hdll_hooked.toml`, with `-D hook=...` | the hooked CI sample, inv_8 and xnor2_1 of hdll, with the three planted faults | `make check` |

Each includes its locked limits file, which is copied unchanged from the shared lock. The lock also holds `signoff/ci_hd_hooked.limits.toml` and `signoff/ci_hd.limits.toml`, which no configuration includes, since the hooked CI sample left hd and hd's sample runs at tt_025 alone under `signoff/ci_hd_tt_025.limits.toml`. Each names the netlist of its hook under `build/netlists/`, so `signoff` simulates the very netlist that was characterised. A cell that is not characterised yet is left out of the written library and stands in `signoff/pending` by name.

## Documents

| document | content |
|---|---|
| `doc/method.rst` | characterisation and Liberty conventions of this release |
| `doc/hooks.rst` | the derate model, the hooks, their calibration and checks, and the planted faults |
| `doc/fingers.rst` | the finger table and how its distances are measured |
| `doc/paths.rst` | the designs, their mapping, the path decks, the path checks and the SDF comparison |
| `doc/design_review.rst` | the findings of the design reviews and what covers each |
| `reports/` | short measured summaries, each naming the run that made it |
| `samples/` | the hd nominal library at tt_025 as the main job writes it, copied from the build by `make liberty-sample` whenever a change moves its tables; its header names the commit that wrote it |
