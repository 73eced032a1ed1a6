# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dlhq_1 --check playback --report build/reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/ccs_playback.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/ccs_playback.md` at source fingerprint 6d554e868a4c421f. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D-Q | fall | 96 | 4.46 ps (1.25 %) | delay | 1.6778 ns, 0.0047333 pF | 17.90 ps | pass |
| sg13g2_dlhq_1 | D-Q | rise | 96 | 4.21 ps (1.03 %) | delay | 1.6778 ns, 0.0047333 pF | 20.45 ps | pass |
| sg13g2_dlhq_1 | GATE-Q | fall | 96 | 4.79 ps (1.30 %) | delay | 1.6778 ns, 0.0047333 pF | 18.40 ps | pass |
| sg13g2_dlhq_1 | GATE-Q | rise | 96 | 5.30 ps (1.37 %) | delay | 1.6778 ns, 0.0047333 pF | 19.38 ps | pass |
