# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_2 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/unseen.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/unseen.md` at source fingerprint 91c615e306a861e7. Each point is a direct ngspice run against bilinear interpolation of the written table, at one third and two thirds along every interval of both axes. Simulated before counts the points that characterisation or grid refinement also runs on this grid. Generated file.

| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK-Q | cell_fall | 108 | 0 | 4.83 ps (1.08 %) | 1.6778 ns, 0.0028667 pF | 22.33 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | cell_rise | 108 | 0 | 4.97 ps (0.99 %) | 1.6778 ns, 0.0028667 pF | 25.13 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | fall_transition | 108 | 0 | 0.25 ps (0.57 %) | 0.1224 ns, 0.0196667 pF | 2.14 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise_transition | 108 | 0 | 0.44 ps (0.95 %) | 2.0926 ns, 0.0159333 pF | 2.32 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | cell_fall | 108 | 0 | 5.30 ps (1.23 %) | 1.6778 ns, 0.0028667 pF | 21.48 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | cell_rise | 108 | 0 | 4.97 ps (1.28 %) | 1.6778 ns, 0.0028667 pF | 19.37 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall_transition | 108 | 0 | 0.38 ps (1.08 %) | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise_transition | 108 | 0 | 0.29 ps (1.12 %) | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q | cell_fall | 108 | 0 | 8.21 ps (1.23 %) | 1.6778 ns, 0.0028667 pF | 33.48 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q | fall_transition | 108 | 0 | 0.54 ps (1.34 %) | 0.2776 ns, 0.0159333 pF | 2.03 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | cell_fall | 108 | 0 | 5.12 ps (0.88 %) | 1.6778 ns, 0.0028667 pF | 28.95 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall_transition | 108 | 0 | 0.54 ps (1.34 %) | 0.2776 ns, 0.0159333 pF | 2.03 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | cell_fall | 108 | 0 | 8.21 ps (1.23 %) | 1.6778 ns, 0.0028667 pF | 33.48 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall_transition | 108 | 0 | 0.32 ps (1.38 %) | 0.0706 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N | cell_rise | 108 | 0 | 8.35 ps (1.37 %) | 1.6778 ns, 0.0028667 pF | 30.52 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N | rise_transition | 108 | 0 | 0.49 ps (1.25 %) | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | cell_rise | 108 | 0 | 5.18 ps (1.03 %) | 1.6778 ns, 0.0028667 pF | 25.18 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise_transition | 108 | 0 | 0.49 ps (1.25 %) | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | cell_rise | 108 | 0 | 8.35 ps (1.37 %) | 1.6778 ns, 0.0028667 pF | 30.52 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise_transition | 108 | 0 | 0.45 ps (1.52 %) | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
