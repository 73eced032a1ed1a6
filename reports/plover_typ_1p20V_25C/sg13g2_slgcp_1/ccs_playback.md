# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_slgcp_1 --check playback --report build/reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/ccs_playback.csv --summary reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/ccs_playback.md` at source fingerprint cf868c539d3bd64a. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1 | CLK-GCLK | fall | 198 | 0.82 ps (2.00 %) | slew | 0.8482 ns, 0.0019333 pF | 2.06 ps | pass |
| sg13g2_slgcp_1 | CLK-GCLK | rise | 198 | 0.99 ps (2.23 %) | slew | 0.8482 ns, 0.0019333 pF | 2.20 ps | pass |
