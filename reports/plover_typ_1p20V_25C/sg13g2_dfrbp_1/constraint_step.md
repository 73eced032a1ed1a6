# Constraints of plover_typ_1p20V_25C.lib against direct runs (step)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 --points step --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/constraint_step.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/constraint_step.md` at source fingerprint cd1447ed23e1fab0. Each point is a search with the table's criterion and 0.25 of the tables' time step, started around the written value and ended below 0.1 ps, at every grid point of the greatest constrained slew and of the greatest related slew. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-D hold_rising | fall | 23 | 0.30 ps | 0.20526 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_1 | CLK-D hold_rising | rise | 23 | 0.18 ps | 2.5074 ns, 0.39192 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_1 | CLK-D setup_rising | fall | 24 | 0.19 ps | 1.5741 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_1 | CLK-D setup_rising | rise | 24 | 0.25 ps | 2.5074 ns, 0.0186 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_1 | CLK-RESET_B recovery_rising | rise | 23 | 0.33 ps | 1.5741 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_1 | CLK-RESET_B removal_rising | rise | 20 | 0.40 ps | 0.39192 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
