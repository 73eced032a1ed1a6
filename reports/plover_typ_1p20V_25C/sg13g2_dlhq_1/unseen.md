# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dlhq_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/unseen.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/unseen.md` at source fingerprint 6d554e868a4c421f. Each point is a direct ngspice run against bilinear interpolation of the written table, at one third and two thirds along every interval of both axes. Simulated before counts the points that characterisation or grid refinement also runs on this grid. Generated file.

| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D-Q | cell_fall | 96 | 0 | 4.61 ps (1.29 %) | 1.6778 ns, 0.0047333 pF | 17.90 ps | pass |
| sg13g2_dlhq_1 | D-Q | cell_rise | 96 | 0 | 4.37 ps (1.07 %) | 1.6778 ns, 0.0047333 pF | 20.45 ps | pass |
| sg13g2_dlhq_1 | D-Q | fall_transition | 96 | 0 | 0.27 ps (0.78 %) | 0.0706 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dlhq_1 | D-Q | rise_transition | 96 | 0 | 0.53 ps (1.80 %) | 0.4332 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dlhq_1 | GATE-Q | cell_fall | 96 | 0 | 4.91 ps (1.34 %) | 1.6778 ns, 0.0047333 pF | 18.40 ps | pass |
| sg13g2_dlhq_1 | GATE-Q | cell_rise | 96 | 0 | 5.48 ps (1.41 %) | 1.6778 ns, 0.0047333 pF | 19.38 ps | pass |
| sg13g2_dlhq_1 | GATE-Q | fall_transition | 96 | 0 | 0.21 ps (0.59 %) | 0.0706 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dlhq_1 | GATE-Q | rise_transition | 96 | 0 | 0.47 ps (2.03 %) | 0.537 ns, 0.0028667 pF | 2.00 ps | pass |
