# Constraints of plover_typ_1p20V_25C.lib against direct runs (sample)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_slgcp_1 --points sample --report build/reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/constraints.csv --summary reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/constraints.md` at source fingerprint cf868c539d3bd64a. Each point is a linear sweep of offsets in 0.5 ps steps, 8 each side of the interpolated table value, with the criterion that the table was searched with and 0.5 of the tables' time step. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1 | CLK-GATE hold_rising | fall | 26 | 1.00 ps | 0.06008 ns, 0.06008 ns | 10 ps, 5 ps | pass |
| sg13g2_slgcp_1 | CLK-GATE hold_rising | rise | 24 | 1.00 ps | 0.47488 ns, 0.35044 ns | 10 ps, 5 ps | pass |
| sg13g2_slgcp_1 | CLK-GATE setup_rising | fall | 26 | 1.00 ps | 0.10156 ns, 0.02897 ns | 10 ps, 5 ps | pass |
| sg13g2_slgcp_1 | CLK-GATE setup_rising | rise | 26 | 1.50 ps | 1.13856 ns, 0.4334 ns | 4.392 ps, 2.196 ps | pass |
| sg13g2_slgcp_1 | CLK-SCE hold_rising | fall | 26 | 1.50 ps | 0.226 ns, 0.18452 ns | 10 ps, 5 ps | pass |
| sg13g2_slgcp_1 | CLK-SCE hold_rising | rise | 22 | 1.00 ps | 0.226 ns, 0.10156 ns | 10 ps, 5 ps | pass |
| sg13g2_slgcp_1 | CLK-SCE setup_rising | fall | 24 | 1.00 ps | 2.3 ns, 0.02897 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_slgcp_1 | CLK-SCE setup_rising | rise | 24 | 1.50 ps | 0.18452 ns, 0.07045 ns | 10 ps, 5 ps | pass |
