# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_2 --check playback --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/ccs_playback.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/ccs_playback.md` at source fingerprint 91c615e306a861e7. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK-Q | fall | 108 | 4.73 ps (1.06 %) | delay | 1.6778 ns, 0.0028667 pF | 22.33 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 108 | 4.78 ps (0.95 %) | delay | 1.6778 ns, 0.0028667 pF | 25.13 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 108 | 0.70 ps (2.01 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 108 | 0.59 ps (2.07 %) | slew | 0.0446 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 108 | 0.62 ps (2.26 %) | slew | 0.1482 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 108 | 0.56 ps (2.41 %) | slew | 0.0706 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 108 | 0.86 ps (2.20 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 108 | 0.85 ps (2.88 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
