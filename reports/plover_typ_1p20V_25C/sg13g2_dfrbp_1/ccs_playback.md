# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 --check playback --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/ccs_playback.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/ccs_playback.md` at source fingerprint cd1447ed23e1fab0. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 108 | 4.54 ps (1.08 %) | delay | 1.6778 ns, 0.0028667 pF | 20.94 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 108 | 4.70 ps (1.02 %) | delay | 1.6778 ns, 0.0028667 pF | 23.12 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 108 | 0.69 ps (1.87 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 108 | 0.54 ps (1.81 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall | 108 | 1.47 ps (7.25 %) | slew | 0.2258 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 108 | 0.42 ps (2.00 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 108 | 8.07 ps (1.26 %) | delay | 1.6778 ns, 0.0028667 pF | 32.06 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 108 | 0.73 ps (1.76 %) | slew | 0.0706 ns, 0.0019333 pF | 2.06 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 108 | 0.79 ps (2.40 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
