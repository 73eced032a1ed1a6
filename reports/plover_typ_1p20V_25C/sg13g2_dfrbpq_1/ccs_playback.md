# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbpq_1 --check playback --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/ccs_playback.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/ccs_playback.md` at source fingerprint f55ee2c843d6aa9a. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK-Q | fall | 96 | 4.95 ps (1.22 %) | delay | 1.6778 ns, 0.0047333 pF | 20.30 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 96 | 5.37 ps (1.24 %) | delay | 1.6778 ns, 0.0047333 pF | 21.74 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 96 | 8.52 ps (1.36 %) | delay | 1.6778 ns, 0.0047333 pF | 31.28 ps | pass |
