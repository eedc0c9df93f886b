# inv_8 nominal libraries

These figures come from the CI run of commit 3d38540 on 2026-12-19 in a fresh clone (`.ci/run` with `JOBS=2`), which built the CI sample and ran `signoff run` on `signoff/ci_hd.toml` and `signoff/ci_hdll.toml`. The nominal libraries hold inv_8 only. Both runs ended in SIGNOFF OPEN, open only on the rows of the five cells not yet characterised.

## Sign-off

| library | arcs items passed | largest arc error | kit median, tt_025 | kit median, tt_100 |
|---|---|---|---|---|
| hd | 52 of 52 | 2.37 % (tt_125, rise slew between points) | 5.0 % | 5.8 % |
| hdll | 52 of 52 | 1.84 % (tt_100, fall delay between points) | 6.4 % | no kit table |

The kit median is the median relative error of every delay and slew entry against the kit's table of the same corner, judged by `signoff` against the specification's 10 %. No kit table exists at tt_m40 and tt_125, nor for hdll at tt_100.

The medians by table, read from `signoff`'s reference files of the same run, show where the difference lies. The own tables are faster than the kit's on rising outputs and within 2 % at the median on falling ones, where the spread is wider. The input capacitance of A is 19.15 fF at hd tt_025 against the kit's 17.65 fF, so the C-only extraction with coupling carries more capacitance than the kit's characterisation netlist did.

| library, corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| hd tt_025 | -2.3 % | +1.8 % (7.2 % absolute) | -5.6 % | -2.7 % |
| hd tt_100 | -4.8 % | +1.2 % (6.8 % absolute) | -6.8 % | -3.3 % |
| hdll tt_025 | -2.6 % | +1.0 % (7.7 % absolute) | -9.3 % | -3.8 % |

The signed figures are medians of (own - kit) / kit, and the absolute ones are given where they differ much.

## Tables

| library | corner | slews | loads | max_capacitance | transients | job time | centres beyond half the arc bound |
|---|---|---|---|---|---|---|---|
| hd | tt_m40 | 11 | 14 | 1.041 pF | 1284 | 58.3 s | 9 |
| hd | tt_025 | 11 | 15 | 1.134 pF | 1352 | 55.6 s | 4 |
| hd | tt_100 | 10 | 14 | 1.219 pF | 1134 | 51.0 s | 8 |
| hd | tt_125 | 10 | 13 | 1.243 pF | 1054 | 50.0 s | 8 |
| hdll | tt_m40 | 10 | 13 | 0.8019 pF | 1074 | 50.4 s | 7 |
| hdll | tt_025 | 10 | 13 | 0.7943 pF | 1058 | 50.0 s | 10 |
| hdll | tt_100 | 12 | 13 | 0.8015 pF | 1260 | 58.2 s | 7 |
| hdll | tt_125 | 12 | 12 | 0.8053 pF | 1178 | 54.8 s | 10 |

No centre is beyond the whole arc bound, so no cell was left out. Of the 63 centres beyond half the bound, 61 lie on fall delays at input slews of 0.27 ns and more, where interpolation falls short of the direct run by up to 2.7 %, and two on rise transitions. The refinement stops after three rounds, so these stay as they are and are recorded in the table files.
