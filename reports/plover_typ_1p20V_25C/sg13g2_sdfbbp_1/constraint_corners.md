# Constraints of plover_typ_1p20V_25C.lib against direct runs (corners)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --points corners --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/constraint_corners.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/constraint_corners.md` at source fingerprint 66e1c0bbf91fa6c4. Each point is a linear sweep of offsets in 0.5 ps steps, 8 each side of the interpolated table value, with the criterion that the table was searched with and 0.5 of the tables' time step. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | CLK-D hold_rising | fall | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D hold_rising | rise | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D setup_rising | fall | 4 | 2.00 ps | 0.0186 ns, 2.5074 ns | 1.994 ps, 0.997 ps | pass |
| sg13g2_sdfbbp_1 | CLK-D setup_rising | rise | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-RESET_B recovery_rising | rise | 4 | 0.50 ps | 0.0186 ns, 2.5074 ns | 1.994 ps, 0.997 ps | pass |
| sg13g2_sdfbbp_1 | CLK-RESET_B removal_rising | rise | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD hold_rising | fall | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD hold_rising | rise | 4 | 0.50 ps | 2.5074 ns, 0.0186 ns | 1.994 ps, 0.997 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD setup_rising | fall | 4 | 2.00 ps | 0.0186 ns, 2.5074 ns | 1.994 ps, 0.997 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCD setup_rising | rise | 4 | 0.00 ps | 0.0186 ns, 2.5074 ns | 1.994 ps, 0.997 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE hold_rising | fall | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE hold_rising | rise | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE setup_rising | fall | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SCE setup_rising | rise | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SET_B recovery_rising | rise | 4 | 1.00 ps | 0.0186 ns, 2.5074 ns | 1.994 ps, 0.997 ps | pass |
| sg13g2_sdfbbp_1 | CLK-SET_B removal_rising | rise | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-SET_B non_seq_hold_rising | rise | 4 | 0.50 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-SET_B non_seq_setup_rising | rise | 4 | 0.00 ps | 0.0186 ns, 0.0186 ns | 10 ps, 5 ps | pass |
