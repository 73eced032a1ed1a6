# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --check playback --report build/reports/ccs_playback_plover_typ_1p20V_25C.csv --summary reports/ccs_playback_plover_typ_1p20V_25C.md` at source fingerprint e001eb26d11f834f. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 108 | 4.56 ps (1.09 %) | delay | 1.6778 ns, 0.0028667 pF | 20.94 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 108 | 4.96 ps (1.07 %) | delay | 1.6778 ns, 0.0028667 pF | 23.12 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 108 | 0.82 ps (2.21 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 108 | 0.80 ps (2.71 %) | slew | 0.0706 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 108 | 0.63 ps (2.10 %) | slew | 0.8482 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 108 | 0.57 ps (2.21 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 108 | 1.19 ps (2.88 %) | slew | 0.1482 ns, 0.0019333 pF | 2.07 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 108 | 0.88 ps (2.67 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | fall | 108 | 0.57 ps (1.48 %) | slew | 2.0926 ns, 0.0159333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 108 | 0.53 ps (1.75 %) | slew | 0.0446 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 108 | 0.98 ps (2.79 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 108 | 0.85 ps (2.98 %) | slew | 0.4332 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 108 | 1.02 ps (3.15 %) | slew | 0.2776 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 108 | 0.73 ps (2.37 %) | slew | 0.2258 ns, 0.0103333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 108 | 1.20 ps (2.81 %) | slew | 1.6778 ns, 0.0028667 pF | 2.13 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 108 | 1.07 ps (2.88 %) | slew | 1.6778 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall | 96 | 4.98 ps (1.23 %) | delay | 1.6778 ns, 0.0047333 pF | 20.30 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 96 | 5.64 ps (1.30 %) | delay | 1.6778 ns, 0.0047333 pF | 21.74 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 96 | 0.64 ps (1.60 %) | slew | 0.4332 ns, 0.0103333 pF | 2.02 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | fall | 108 | 0.64 ps (2.95 %) | slew | 0.8482 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | rise | 108 | 0.62 ps (2.69 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | fall | 108 | 0.65 ps (2.41 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | rise | 108 | 0.62 ps (2.69 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | fall | 108 | 0.62 ps (1.79 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | rise | 108 | 0.65 ps (2.21 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | fall | 108 | 0.62 ps (1.79 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | rise | 108 | 0.61 ps (2.08 %) | slew | 0.2776 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 108 | 0.65 ps (2.31 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 108 | 0.74 ps (1.94 %) | slew | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 108 | 0.62 ps (1.60 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 108 | 0.85 ps (2.17 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 108 | 1.47 ps (4.16 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | rise | 108 | 1.50 ps (4.15 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 108 | 1.57 ps (4.53 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 108 | 0.78 ps (3.24 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 108 | 1.33 ps (2.45 %) | slew | 1.0556 ns, 0.0019333 pF | 2.72 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 108 | 2.15 ps (2.62 %) | slew | 1.6778 ns, 0.0028667 pF | 4.10 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 108 | 2.81 ps (2.83 %) | slew | 1.6778 ns, 0.0103333 pF | 4.96 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 108 | 2.93 ps (4.28 %) | slew | 1.6778 ns, 0.0028667 pF | 3.43 ps | pass |
