# Constraints of plover_typ_1p20V_25C.lib against direct runs (step)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dlhq_1 --points step --report build/reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/constraint_step.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/constraint_step.md` at source fingerprint 6d554e868a4c421f. Each point is a search with the table's criterion and 0.25 of the tables' time step, started around the written value and ended below 0.1 ps, at every grid point of the greatest constrained slew and of the greatest related slew. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE-D hold_falling | fall | 23 | 0.32 ps | 0.51636 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dlhq_1 | GATE-D hold_falling | rise | 18 | 0.40 ps | 0.26748 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dlhq_1 | GATE-D setup_falling | fall | 23 | 0.29 ps | 2.5074 ns, 0.39192 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dlhq_1 | GATE-D setup_falling | rise | 19 | 0.32 ps | 1.263 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
