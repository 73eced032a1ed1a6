# Constraints of plover_typ_1p20V_25C.lib against direct runs (sample)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dlhq_1 --points sample --report build/reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/constraints.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/constraints.md` at source fingerprint 6d554e868a4c421f. Each point is a linear sweep of offsets in 0.5 ps steps, 8 each side of the interpolated table value, with the criterion that the table was searched with and 0.5 of the tables' time step. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE-D hold_falling | fall | 26 | 1.00 ps | 2.0926 ns, 0.06008 ns | 2.389 ps, 1.195 ps | pass |
| sg13g2_dlhq_1 | GATE-D hold_falling | rise | 20 | 0.50 ps | 2.3 ns, 0.02897 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_dlhq_1 | GATE-D setup_falling | fall | 26 | 1.00 ps | 2.0926 ns, 0.06008 ns | 2.389 ps, 1.195 ps | pass |
| sg13g2_dlhq_1 | GATE-D setup_falling | rise | 22 | 0.50 ps | 2.0926 ns, 2.3 ns | 2.174 ps, 1.087 ps | pass |
