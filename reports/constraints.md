# Constraint check

Written by `mostrain constraints` in the build at commit 56650d9. The setup and the hold of each flip-flop's data pin, rising, are read from every written library at the middle entry of their tables. Each is compared with a sweep of the separation from 5 ps below the table value to 5 ps above it, 0.5 ps apart, in a session of its own. A setup run starts from Q stored 0. It passes where Q crosses its output threshold within 1.1 times the settled delay, that of a run whose data pin leads by 2 ns, and ends within 10 % of the swing from the high rail. A hold is run from both stored levels. From Q stored 0 a run passes where Q never moves more than 10 % of the swing. From Q stored 1 the clock must capture the 0 that D leaves, and a run passes as a setup's does with Q moving to 0, against the settled delay of a run whose data pin follows by 2 ns. Q's times run from the clock's crossing of its input threshold.

Each row is one stored level of an item. Its answer is its smallest passing separation above its largest failing one, and its difference is the table value less that answer. The item's answer is the largest of its rows', and a stored level whose runs all pass lies below the sweep and adds nothing. The table value must lie within 0.744 ps of the item's answer, the sweep's spacing and the bisection's last interval, and the verdict is the item's. Every run is in build/constraints/LIB/HOOK.json.

| library | hook | corner | cell | item | Q stored | table | sweep | difference | last failing run | first passing run | settled delay | verdict |
|---|---|---|---|---|---:|---:|---:|---:|---|---|---:|---|
| hd | nominal | tt_025 | dfrtp_1 | setup_rising D rise | 0 | 76.42 ps | 76.42 ps | +0.000 ps | 75.92 ps, Q at 376.69 ps | 76.42 ps, Q at 375.63 ps | 341.80 ps | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise | 0 | -47.61 ps | none | every run passes | none | none | none | pass |
| hd | nominal | tt_025 | dfrtp_1 | hold_rising D rise | 1 | -47.61 ps | -47.11 ps | -0.500 ps | -47.61 ps, Q at 432.96 ps | -47.11 ps, Q at 425.75 ps | 387.66 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | setup_rising D rise | 0 | 85.69 ps | 85.69 ps | +0.000 ps | 85.19 ps, Q at 397.49 ps | 85.69 ps, Q at 396.76 ps | 360.79 ps | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise | 0 | -47.85 ps | none | every run passes | none | none | none | pass |
| hdll | nominal | tt_025 | dfrtp_1 | hold_rising D rise | 1 | -47.85 ps | -47.35 ps | -0.500 ps | -47.85 ps, Q at 467.98 ps | -47.35 ps, Q at 459.30 ps | 419.08 ps | pass |
