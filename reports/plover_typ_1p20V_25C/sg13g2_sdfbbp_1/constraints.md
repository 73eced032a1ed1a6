# Constraints of plover_typ_1p20V_25C.lib against direct runs (sample)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --points sample --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/constraints.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/constraints.md` at source fingerprint 66e1c0bbf91fa6c4. Each point is a linear sweep of offsets in 0.5 ps steps, 8 each side of the interpolated table value, with the criterion that the table was searched with and 0.5 of the tables' time step. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | CLK-D hold_rising | fall | 28 | 1.50 ps | 0.06008 ns, 2.3 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D hold_rising | rise | 28 | 1.00 ps | 2.0926 ns, 0.03934 ns | 2.389 ps, 1.195 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D setup_rising | fall | 28 | 3.00 ps | 0.06008 ns, 2.3 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D setup_rising | rise | 26 | 1.50 ps | 2.3 ns, 0.02897 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_sdfbbp_1 | CLK-RESET_B recovery_rising | rise | 28 | 1.00 ps | 0.10156 ns, 0.02897 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-RESET_B removal_rising | rise | 28 | 1.00 ps | 2.0926 ns, 0.03934 ns | 2.389 ps, 1.195 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD hold_rising | fall | 28 | 1.00 ps | 1.4704 ns, 1.4704 ns | 3.4 ps, 1.7 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD hold_rising | rise | 28 | 0.50 ps | 0.9519 ns, 0.76524 ns | 5.253 ps, 2.626 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD setup_rising | fall | 30 | 1.00 ps | 0.10156 ns, 2.0926 ns | 2.389 ps, 1.195 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD setup_rising | rise | 26 | 1.50 ps | 2.0926 ns, 0.03934 ns | 2.389 ps, 1.195 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE hold_rising | fall | 34 | 1.00 ps | 2.3 ns, 0.03934 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE hold_rising | rise | 30 | 2.00 ps | 0.24674 ns, 0.18452 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE setup_rising | fall | 46 | 1.50 ps | 0.47488 ns, 0.35044 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE setup_rising | rise | 50 | 1.50 ps | 0.4334 ns, 0.226 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SET_B recovery_rising | rise | 42 | 2.50 ps | 1.3667 ns, 0.82746 ns | 3.658 ps, 1.829 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SET_B removal_rising | rise | 28 | 1.00 ps | 1.7815 ns, 1.01412 ns | 2.807 ps, 1.403 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-SET_B non_seq_hold_rising | rise | 28 | 0.50 ps | 0.06008 ns, 0.07045 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-SET_B non_seq_setup_rising | rise | 28 | 2.00 ps | 0.03934 ns, 2.3 ns | 2.174 ps, 1.087 ps | pass |
