# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/unseen.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/unseen.md` at source fingerprint cd1447ed23e1fab0. Each point is a direct ngspice run against bilinear interpolation of the written table, at one third and two thirds along every interval of both axes. Simulated before counts the points that characterisation or grid refinement also runs on this grid. Generated file.

| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | cell_fall | 108 | 0 | 4.64 ps (1.11 %) | 1.6778 ns, 0.0028667 pF | 20.94 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | cell_rise | 108 | 0 | 4.85 ps (1.05 %) | 1.6778 ns, 0.0028667 pF | 23.12 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | fall_transition | 108 | 0 | 0.24 ps (0.67 %) | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise_transition | 108 | 0 | 0.32 ps (0.73 %) | 0.537 ns, 0.0084667 pF | 2.21 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | cell_fall | 108 | 0 | 5.69 ps (1.33 %) | 1.6778 ns, 0.0028667 pF | 21.37 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | cell_rise | 108 | 0 | 5.03 ps (1.30 %) | 1.6778 ns, 0.0028667 pF | 19.41 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall_transition | 108 | 0 | 0.50 ps (1.37 %) | 0.2776 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise_transition | 108 | 0 | 0.30 ps (1.01 %) | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | cell_fall | 108 | 0 | 8.10 ps (1.26 %) | 1.6778 ns, 0.0028667 pF | 32.06 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall_transition | 108 | 0 | 0.31 ps (0.84 %) | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | cell_fall | 108 | 0 | 4.88 ps (0.91 %) | 1.6778 ns, 0.0056667 pF | 26.96 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall_transition | 108 | 0 | 0.31 ps (0.84 %) | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | cell_fall | 108 | 0 | 8.10 ps (1.26 %) | 1.6778 ns, 0.0028667 pF | 32.06 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall_transition | 108 | 0 | 0.27 ps (0.75 %) | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | cell_rise | 108 | 0 | 8.58 ps (1.41 %) | 1.6778 ns, 0.0028667 pF | 30.51 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | rise_transition | 108 | 0 | 0.44 ps (0.95 %) | 0.4332 ns, 0.0028667 pF | 2.30 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | cell_rise | 108 | 0 | 5.56 ps (1.11 %) | 1.6778 ns, 0.0028667 pF | 24.92 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise_transition | 108 | 0 | 0.44 ps (0.95 %) | 0.4332 ns, 0.0028667 pF | 2.30 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | cell_rise | 108 | 0 | 8.58 ps (1.41 %) | 1.6778 ns, 0.0028667 pF | 30.51 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise_transition | 108 | 0 | 0.37 ps (1.12 %) | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
