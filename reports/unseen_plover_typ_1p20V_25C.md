# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbpq_1 --report build/reports/unseen_plover_typ_1p20V_25C.csv --summary reports/unseen_plover_typ_1p20V_25C.md` at source fingerprint 1434565364ffe111. Each point is a direct ngspice run against bilinear interpolation of the written table, at one third and two thirds along every interval of both axes. Simulated before counts the points that characterisation or grid refinement also runs on this grid. Generated file.

| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | cell_fall | 108 | 0 | 4.66 ps (1.11 %) | 1.6778 ns, 0.0028667 pF | 20.97 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | cell_rise | 108 | 0 | 4.99 ps (1.08 %) | 1.6778 ns, 0.0028667 pF | 23.14 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | fall_transition | 108 | 0 | 0.47 ps (1.31 %) | 0.2776 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise_transition | 108 | 0 | 0.62 ps (2.33 %) | 0.4332 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | cell_fall | 108 | 0 | 5.67 ps (1.33 %) | 1.6778 ns, 0.0028667 pF | 21.38 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | cell_rise | 108 | 0 | 5.05 ps (1.30 %) | 1.6778 ns, 0.0028667 pF | 19.44 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall_transition | 108 | 0 | 0.62 ps (1.47 %) | 0.1224 ns, 0.0028667 pF | 2.09 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise_transition | 108 | 0 | 0.52 ps (1.54 %) | 0.2258 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | cell_fall | 108 | 0 | 8.10 ps (1.26 %) | 1.6778 ns, 0.0028667 pF | 32.08 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall_transition | 108 | 0 | 0.80 ps (1.89 %) | 0.4332 ns, 0.0103333 pF | 2.12 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | cell_rise | 108 | 0 | 8.64 ps (1.42 %) | 1.6778 ns, 0.0028667 pF | 30.52 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N | rise_transition | 108 | 0 | 0.48 ps (1.02 %) | 0.2258 ns, 0.0028667 pF | 2.35 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | cell_fall | 96 | 0 | 5.08 ps (1.25 %) | 1.6778 ns, 0.0047333 pF | 20.34 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | cell_rise | 96 | 0 | 5.67 ps (1.30 %) | 1.6778 ns, 0.0047333 pF | 21.76 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall_transition | 96 | 0 | 0.31 ps (1.26 %) | 0.8482 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise_transition | 96 | 0 | 1.02 ps (4.33 %) | 0.2776 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | cell_fall | 96 | 0 | 8.54 ps (1.36 %) | 1.6778 ns, 0.0047333 pF | 31.31 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall_transition | 96 | 0 | 0.64 ps (2.31 %) | 0.4332 ns, 0.0047333 pF | 2.00 ps | pass |
