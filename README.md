# mostrain

mostrain is a study kit for reliability and library engineers who must decide how layout-dependent device shifts go into cell timing. It measures every gate finger of sky130 hd and hdll cells in KLayout, derates PMOS current with one declared model, realises the derate in ngspice 45 through three per-instance hooks, writes NLDM Liberty per hook at -40, 25, 100 and 125 C, and times paths through OpenSTA and ngspice.

This release carries inv_8 of both libraries from the kit GDS to a nominal Liberty at the four corners. The fingers of all twelve cells are measured, extracted and joined to their devices. Everything not built yet stands in `signoff/pending`, one row each.

## Fresh machine

| purpose | command |
|---|---|
| the main job on the built-in default (both libraries, all corners) | `make` |
| the tests, as CI runs them | `make check` |

Both create `.venv` and install the package into it on first use. `.ci/run` installs the system packages that are missing and then runs `make check`.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with the packages of `pyproject.toml` (numpy, klayout 0.30, liberty-parser, pytest) | the flow and its tests |
| Magic 8.3 | C-only extraction |
| ngspice 45 | characterisation and the own checks |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in tests |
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
| characterise | `mostrain characterise` | `build/tables/LIB/HOOK/CORNER/CELL.json` |
| liberty | `mostrain liberty` | `build/lib/LIB/HOOK/mostrain_LIB_HOOK__CORNER.lib` |
| pending | `mostrain pending` | prints the open items and fails if an accuracy gate stands among them |

The options `--library`, `--cell`, `--corner` and `--hook` narrow a step, and `-j` sets the number of parallel jobs. CELL in a file name is the kit's full name, such as `sky130_fd_sc_hd__inv_8`. The steps size, derate, devices, calibrate, hook, paths and report exist as commands that say they are not built yet.

## Sign-off

| configuration | judges | run by |
|---|---|---|
| `signoff/hd.toml`, `signoff/hdll.toml` | the nominal libraries of all six cells | `make signoff` |
| `signoff/ci_hd.toml`, `signoff/ci_hdll.toml` | the CI sample, which is the same six cells | `make check` |

Each includes its locked limits file, which is copied unchanged from the shared lock. Each names the extracted netlist, so `signoff` simulates the very netlist that was characterised. A cell that is not characterised yet is left out of the written library and stands in `signoff/pending` by name.

## Documents

| document | content |
|---|---|
| `doc/method.rst` | characterisation and Liberty conventions of this release |
| `doc/fingers.rst` | the finger table and how its distances are measured |
| `doc/design_review.rst` | the findings of the design reviews and what covers each |
| `reports/` | short measured summaries, each naming the run that made it |
