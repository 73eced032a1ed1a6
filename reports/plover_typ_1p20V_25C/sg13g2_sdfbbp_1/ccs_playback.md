# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --check playback --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/ccs_playback.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/ccs_playback.md` at source fingerprint 66e1c0bbf91fa6c4. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | CLK-Q | fall | 192 | 0.44 ps (1.18 %) | slew | 0.1224 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q | rise | 192 | 8.30 ps (0.83 %) | delay | 0.0446 ns, 0.26 pF | 49.98 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | fall | 192 | 0.44 ps (1.18 %) | slew | 0.1224 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | rise | 192 | 8.25 ps (0.83 %) | delay | 0.0446 ns, 0.26 pF | 49.98 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | fall | 192 | 0.44 ps (1.19 %) | slew | 0.2258 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | rise | 192 | 8.30 ps (0.83 %) | delay | 0.0446 ns, 0.26 pF | 49.98 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | fall | 192 | 0.57 ps (1.73 %) | slew | 0.2776 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | rise | 192 | 8.74 ps (0.93 %) | delay | 0.0446 ns, 0.26 pF | 46.76 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | fall | 192 | 0.57 ps (1.73 %) | slew | 0.2776 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | rise | 192 | 8.74 ps (0.93 %) | delay | 0.0446 ns, 0.26 pF | 46.76 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | fall | 192 | 0.57 ps (1.73 %) | slew | 0.2776 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | rise | 192 | 9.85 ps (0.94 %) | slew | 0.4332 ns, 0.26 pF | 52.43 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q | fall | 192 | 0.47 ps (1.69 %) | slew | 1.4704 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 192 | 0.51 ps (1.45 %) | slew | 1.1593 ns, 0.0075333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 192 | 0.47 ps (1.69 %) | slew | 1.4704 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N | rise | 192 | 4.56 ps (1.92 %) | slew | 1.4704 ns, 0.0562 pF | 11.88 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 192 | 0.61 ps (1.62 %) | slew | 2.3 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 192 | 0.47 ps (1.49 %) | slew | 0.8482 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 192 | 0.75 ps (2.11 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 192 | 0.82 ps (2.35 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 192 | 3.38 ps (1.27 %) | delay | 0.4332 ns, 0.0019333 pF | 13.27 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 192 | 1.91 ps (1.60 %) | slew | 0.537 ns, 0.0286 pF | 5.97 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 192 | 2.58 ps (2.94 %) | slew | 0.537 ns, 0.0159333 pF | 4.38 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 192 | 1.15 ps (1.62 %) | slew | 1.4704 ns, 0.0033333 pF | 3.54 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 192 | 1.07 ps (2.66 %) | slew | 0.537 ns, 0.0014667 pF | 2.01 ps | pass |
