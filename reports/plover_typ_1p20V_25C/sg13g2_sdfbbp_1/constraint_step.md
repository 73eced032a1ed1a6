# Constraints of plover_typ_1p20V_25C.lib against direct runs (step)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --points step --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/constraint_step.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/constraint_step.md` at source fingerprint 66e1c0bbf91fa6c4. Each point is a search with the table's criterion and 0.25 of the tables' time step, started around the written value and ended below 0.1 ps, at every grid point of the greatest constrained slew and of the greatest related slew. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | CLK-D hold_rising | fall | 24 | 0.17 ps | 2.5074 ns, 0.0186 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D hold_rising | rise | 24 | 0.35 ps | 1.5741 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D setup_rising | fall | 25 | 0.29 ps | 2.5074 ns, 0.26748 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D setup_rising | rise | 24 | 0.22 ps | 2.5074 ns, 0.39192 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-RESET_B recovery_rising | rise | 24 | 0.45 ps | 2.5074 ns, 0.39192 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-RESET_B removal_rising | rise | 24 | 0.35 ps | 2.5074 ns, 1.8852 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD hold_rising | fall | 25 | 0.20 ps | 0.70302 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD hold_rising | rise | 25 | 0.40 ps | 2.5074 ns, 1.8852 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD setup_rising | fall | 26 | 0.41 ps | 2.5074 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD setup_rising | rise | 24 | 0.32 ps | 2.5074 ns, 0.0186 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE hold_rising | fall | 30 | 0.33 ps | 0.3297 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE hold_rising | rise | 26 | 0.35 ps | 2.5074 ns, 1.8852 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE setup_rising | fall | 47 | 0.15 ps | 2.35185 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE setup_rising | rise | 47 | 0.34 ps | 2.5074 ns, 1.5741 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SET_B recovery_rising | rise | 40 | 0.30 ps | 2.5074 ns, 0.0186 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SET_B removal_rising | rise | 25 | 0.43 ps | 2.5074 ns, 0.04971 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-SET_B non_seq_hold_rising | rise | 25 | 0.43 ps | 1.263 ns, 2.5074 ns | 1.994 ps, 0.4985 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-SET_B non_seq_setup_rising | rise | 24 | 0.32 ps | 2.5074 ns, 0.08082 ns | 1.994 ps, 0.4985 ps | pass |
