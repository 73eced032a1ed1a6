# Constraints of plover_typ_1p20V_25C.lib against direct runs (step)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbpq_1 --points step --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/constraint_step.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/constraint_step.md` at source fingerprint f55ee2c843d6aa9a. Each point is a search with the table's criterion and 0.25 of the tables' time step, started around the written value and ended below 0.1 ps, at every grid point of the greatest constrained slew and of the greatest related slew. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK-D hold_rising | fall | 21 | 0.21 ps | 2.5074 ns, 0.08082 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbpq_1 | CLK-D hold_rising | rise | 21 | 0.22 ps | 2.5074 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbpq_1 | CLK-D setup_rising | fall | 25 | 0.16 ps | 1.5741 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbpq_1 | CLK-D setup_rising | rise | 24 | 0.41 ps | 2.5074 ns, 0.0186 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbpq_1 | CLK-RESET_B recovery_rising | rise | 23 | 0.24 ps | 2.5074 ns, 0.08082 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbpq_1 | CLK-RESET_B removal_rising | rise | 20 | 0.34 ps | 1.8852 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
