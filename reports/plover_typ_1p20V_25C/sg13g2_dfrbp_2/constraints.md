# Constraints of plover_typ_1p20V_25C.lib against direct runs (sample)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_2 --points sample --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/constraints.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/constraints.md` at source fingerprint 91c615e306a861e7. Each point is a linear sweep of offsets in 0.5 ps steps, 8 each side of the interpolated table value, with the criterion that the table was searched with and 0.5 of the tables' time step. The tables' probes take a largest time step of 10 ps, cut in proportion to the slower input slew above 0.5 ns. Generated file.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Steps there, table and direct | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK-D hold_rising | fall | 26 | 0.50 ps | 0.76524 ns, 0.76524 ns | 6.534 ps, 3.267 ps | pass |
| sg13g2_dfrbp_2 | CLK-D hold_rising | rise | 26 | 1.00 ps | 0.10156 ns, 0.02897 ns | 10 ps, 5 ps | pass |
| sg13g2_dfrbp_2 | CLK-D setup_rising | fall | 28 | 0.50 ps | 1.6778 ns, 1.6778 ns | 2.98 ps, 1.49 ps | pass |
| sg13g2_dfrbp_2 | CLK-D setup_rising | rise | 28 | 1.50 ps | 2.3 ns, 0.02897 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_dfrbp_2 | CLK-RESET_B recovery_rising | rise | 26 | 1.00 ps | 2.3 ns, 0.02897 ns | 2.174 ps, 1.087 ps | pass |
| sg13g2_dfrbp_2 | CLK-RESET_B removal_rising | rise | 24 | 0.50 ps | 0.30896 ns, 0.1223 ns | 10 ps, 5 ps | pass |
