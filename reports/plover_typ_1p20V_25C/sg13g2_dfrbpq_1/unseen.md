# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbpq_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/unseen.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/unseen.md` at source fingerprint f55ee2c843d6aa9a. Each point is a direct ngspice run against bilinear interpolation of the written table, at one third and two thirds along every interval of both axes. Simulated before counts the points that characterisation or grid refinement also runs on this grid. Generated file.

| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK-Q | cell_fall | 96 | 0 | 5.08 ps (1.25 %) | 1.6778 ns, 0.0047333 pF | 20.30 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | cell_rise | 96 | 0 | 5.57 ps (1.28 %) | 1.6778 ns, 0.0047333 pF | 21.74 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall_transition | 96 | 0 | 0.22 ps (0.63 %) | 0.2776 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise_transition | 96 | 0 | 0.59 ps (2.59 %) | 0.2776 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | cell_fall | 96 | 0 | 8.56 ps (1.37 %) | 1.6778 ns, 0.0047333 pF | 31.28 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall_transition | 96 | 0 | 0.33 ps (0.80 %) | 0.4332 ns, 0.0103333 pF | 2.04 ps | pass |
