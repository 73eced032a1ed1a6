# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbpq_1 --report build/reports/unseen_plover_typ_1p20V_25C.csv --summary reports/unseen_plover_typ_1p20V_25C.md` at commit 52586df on 2026-12-19. Each point is a direct ngspice run against bilinear interpolation of the written table. Generated file.

| Cell | Arc | Table | Points | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | cell_fall | 58 | 4.91 ps (1.13 %) | 1.8852 ns, 0.0024 pF | 21.67 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | cell_rise | 58 | 5.20 ps (1.08 %) | 1.8852 ns, 0.0024 pF | 24.02 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | fall_transition | 58 | 0.39 ps (1.02 %) | 1.8852 ns, 0.0094 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise_transition | 58 | 0.42 ps (1.25 %) | 0.4851 ns, 0.0052 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | cell_fall | 58 | 6.19 ps (1.40 %) | 1.8852 ns, 0.0024 pF | 22.15 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | cell_rise | 58 | 5.45 ps (1.36 %) | 1.8852 ns, 0.0024 pF | 20.08 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall_transition | 58 | 0.61 ps (0.93 %) | 0.2517 ns, 0.0094 pF | 3.26 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise_transition | 58 | 0.41 ps (1.24 %) | 0.4851 ns, 0.0024 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | cell_fall | 58 | 8.59 ps (1.28 %) | 1.8852 ns, 0.0024 pF | 33.44 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall_transition | 58 | 0.52 ps (1.28 %) | 0.4851 ns, 0.0094 pF | 2.01 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | cell_rise | 58 | 9.16 ps (1.44 %) | 1.8852 ns, 0.0024 pF | 31.81 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | rise_transition | 58 | 0.50 ps (1.11 %) | 0.4851 ns, 0.0024 pF | 2.24 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | cell_fall | 52 | 5.54 ps (1.32 %) | 1.8852 ns, 0.0038 pF | 20.97 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | cell_rise | 52 | 6.21 ps (1.38 %) | 1.8852 ns, 0.0038 pF | 22.50 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall_transition | 52 | 0.27 ps (1.21 %) | 0.2517 ns, 0.0038 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise_transition | 52 | 0.84 ps (3.00 %) | 1.8852 ns, 0.0038 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | cell_fall | 52 | 9.12 ps (1.40 %) | 1.8852 ns, 0.0038 pF | 32.58 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall_transition | 52 | 0.56 ps (2.21 %) | 1.8852 ns, 0.0038 pF | 2.00 ps | pass |
