# Constraints of plover_typ_1p20V_25C.lib against direct runs (step)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_2 --points step --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/constraint_step.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/constraint_step.md` at source fingerprint 91c615e306a861e7. Each point is a search with the table's criterion and 0.25 of the tables' time step, started around the written value and ended below 0.1 ps, at every grid point of the greatest constrained slew and of the greatest related slew. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK-D hold_rising | fall | 23 | 0.47 ps | 0.20526 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_2 | CLK-D hold_rising | rise | 23 | 0.24 ps | 0.0186 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_2 | CLK-D setup_rising | fall | 24 | 0.28 ps | 0.51636 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_2 | CLK-D setup_rising | rise | 25 | 0.42 ps | 2.5074 ns, 0.39192 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_2 | CLK-RESET_B recovery_rising | rise | 23 | 0.26 ps | 2.5074 ns, 0.08082 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_dfrbp_2 | CLK-RESET_B removal_rising | rise | 20 | 0.42 ps | 2.5074 ns, 0.51636 ns | 1.994 ps, 0.4985 ps | pass |
