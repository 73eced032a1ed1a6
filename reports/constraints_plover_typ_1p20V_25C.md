# Constraints of plover_typ_1p20V_25C.lib against direct runs (sample)

Made by `plover constraints --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --points sample --report build/reports/constraints_plover_typ_1p20V_25C.csv --summary reports/constraints_plover_typ_1p20V_25C.md` at source fingerprint 7539c2b16e40c92a. Each point is a linear sweep of offsets in 0.5 ps steps, 8 each side of the interpolated table value, with the criterion that the table was searched with. Generated file. Not checked, because their cards leave every constraint out: sg13g2_sdfbbp_1.

| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | Result |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-D hold_rising | fall | 26 | 1.00 ps | 2.3 ns, 2.0926 ns | pass |
| sg13g2_dfrbp_1 | CLK-D hold_rising | rise | 26 | 1.00 ps | 0.10156 ns, 0.02897 ns | pass |
| sg13g2_dfrbp_1 | CLK-D setup_rising | fall | 28 | 0.50 ps | 0.30896 ns, 0.18452 ns | pass |
| sg13g2_dfrbp_1 | CLK-D setup_rising | rise | 26 | 1.00 ps | 2.0926 ns, 0.03934 ns | pass |
| sg13g2_dfrbp_1 | CLK-RESET_B recovery_rising | rise | 26 | 1.00 ps | 2.3 ns, 0.02897 ns | pass |
| sg13g2_dfrbp_1 | CLK-RESET_B removal_rising | rise | 24 | 0.50 ps | 1.13856 ns, 1.01412 ns | pass |
| sg13g2_dfrbp_2 | CLK-D hold_rising | fall | 26 | 0.50 ps | 2.3 ns, 0.03934 ns | pass |
| sg13g2_dfrbp_2 | CLK-D hold_rising | rise | 26 | 1.00 ps | 1.13856 ns, 0.6408 ns | pass |
| sg13g2_dfrbp_2 | CLK-D setup_rising | fall | 28 | 0.50 ps | 0.35044 ns, 0.16378 ns | pass |
| sg13g2_dfrbp_2 | CLK-D setup_rising | rise | 28 | 1.50 ps | 2.0926 ns, 0.03934 ns | pass |
| sg13g2_dfrbp_2 | CLK-RESET_B recovery_rising | rise | 26 | 1.00 ps | 2.3 ns, 0.02897 ns | pass |
| sg13g2_dfrbp_2 | CLK-RESET_B removal_rising | rise | 24 | 1.00 ps | 2.0926 ns, 0.03934 ns | pass |
| sg13g2_dfrbpq_1 | CLK-D hold_rising | fall | 24 | 0.50 ps | 2.3 ns, 2.0926 ns | pass |
| sg13g2_dfrbpq_1 | CLK-D hold_rising | rise | 24 | 1.00 ps | 2.0926 ns, 0.06008 ns | pass |
| sg13g2_dfrbpq_1 | CLK-D setup_rising | fall | 28 | 0.50 ps | 0.35044 ns, 0.16378 ns | pass |
| sg13g2_dfrbpq_1 | CLK-D setup_rising | rise | 28 | 1.50 ps | 2.3 ns, 0.02897 ns | pass |
| sg13g2_dfrbpq_1 | CLK-RESET_B recovery_rising | rise | 26 | 1.00 ps | 2.3 ns, 0.02897 ns | pass |
| sg13g2_dfrbpq_1 | CLK-RESET_B removal_rising | rise | 24 | 1.00 ps | 2.0926 ns, 0.03934 ns | pass |
