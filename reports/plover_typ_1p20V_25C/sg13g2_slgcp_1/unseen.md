# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_slgcp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/unseen.csv --summary reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/unseen.md` at source fingerprint cf868c539d3bd64a. Each point is a direct ngspice run against bilinear interpolation of the written table, at one third and two thirds along every interval of both axes. Simulated before counts the points that characterisation or grid refinement also runs on this grid. Generated file.

| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1 | CLK-GCLK | cell_fall | 198 | 0 | 1.83 ps (0.78 %) | 0.8482 ns, 0.0019333 pF | 11.68 ps | pass |
| sg13g2_slgcp_1 | CLK-GCLK | cell_rise | 198 | 0 | 2.15 ps (0.74 %) | 1.4704 ns, 0.0028667 pF | 14.47 ps | pass |
| sg13g2_slgcp_1 | CLK-GCLK | fall_transition | 198 | 0 | 0.54 ps (0.96 %) | 1.6778 ns, 0.0019333 pF | 2.84 ps | pass |
| sg13g2_slgcp_1 | CLK-GCLK | rise_transition | 198 | 0 | 0.75 ps (1.48 %) | 1.1593 ns, 0.0019333 pF | 2.55 ps | pass |
