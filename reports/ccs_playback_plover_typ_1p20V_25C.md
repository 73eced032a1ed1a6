# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --check playback --report build/reports/ccs_playback_plover_typ_1p20V_25C.csv --summary reports/ccs_playback_plover_typ_1p20V_25C.md` at source fingerprint 3bc6068ca904fcc1. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 108 | 4.65 ps (1.11 %) | delay | 1.6778 ns, 0.0028667 pF | 20.94 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 108 | 4.83 ps (1.05 %) | delay | 1.6778 ns, 0.0028667 pF | 23.12 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 108 | 0.96 ps (2.23 %) | slew | 2.0926 ns, 0.0019333 pF | 2.14 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 108 | 0.79 ps (2.69 %) | slew | 0.0706 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 108 | 0.63 ps (2.12 %) | slew | 0.8482 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 108 | 0.58 ps (2.25 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 108 | 1.23 ps (2.97 %) | slew | 0.1482 ns, 0.0019333 pF | 2.07 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 108 | 0.92 ps (2.78 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | fall | 108 | 0.55 ps (1.44 %) | slew | 2.0926 ns, 0.0159333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 108 | 0.54 ps (1.81 %) | slew | 0.0446 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 108 | 1.03 ps (2.71 %) | slew | 0.8482 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 108 | 0.87 ps (3.02 %) | slew | 0.0446 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 108 | 1.02 ps (3.14 %) | slew | 0.2776 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 108 | 0.73 ps (2.37 %) | slew | 0.2258 ns, 0.0103333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 108 | 1.26 ps (2.95 %) | slew | 1.6778 ns, 0.0028667 pF | 2.13 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 108 | 1.11 ps (3.00 %) | slew | 1.6778 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall | 96 | 4.99 ps (1.23 %) | delay | 1.6778 ns, 0.0047333 pF | 20.30 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 96 | 5.50 ps (1.26 %) | delay | 1.6778 ns, 0.0047333 pF | 21.74 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 96 | 0.63 ps (1.56 %) | slew | 0.4332 ns, 0.0103333 pF | 2.02 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | fall | 108 | 0.65 ps (2.96 %) | slew | 0.8482 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | rise | 108 | 0.61 ps (2.62 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | fall | 108 | 0.65 ps (2.43 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | rise | 108 | 0.61 ps (2.62 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | fall | 108 | 0.66 ps (1.89 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | rise | 108 | 0.65 ps (2.21 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | fall | 108 | 0.66 ps (1.90 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | rise | 108 | 0.61 ps (2.09 %) | slew | 0.2776 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 108 | 0.65 ps (2.30 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 108 | 0.74 ps (1.94 %) | slew | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 108 | 0.67 ps (1.74 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 108 | 0.89 ps (2.27 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 108 | 1.51 ps (4.27 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | rise | 108 | 1.55 ps (4.29 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 108 | 1.60 ps (4.64 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 108 | 0.78 ps (3.24 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 108 | 1.57 ps (2.89 %) | slew | 1.0556 ns, 0.0019333 pF | 2.72 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 108 | 2.63 ps (3.20 %) | slew | 1.6778 ns, 0.0028667 pF | 4.10 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 108 | 3.36 ps (3.38 %) | slew | 1.6778 ns, 0.0103333 pF | 4.96 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 108 | 3.36 ps (4.90 %) | slew | 1.6778 ns, 0.0028667 pF | 3.43 ps | pass |
