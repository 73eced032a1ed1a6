# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --check playback --report build/reports/ccs_playback_plover_typ_1p20V_25C.csv --summary reports/ccs_playback_plover_typ_1p20V_25C.md` at source fingerprint 80dee105d5084d33. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 108 | 4.61 ps (1.10 %) | delay | 1.6778 ns, 0.0028667 pF | 20.94 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 108 | 4.82 ps (1.04 %) | delay | 1.6778 ns, 0.0028667 pF | 23.12 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 108 | 0.96 ps (2.23 %) | slew | 2.0926 ns, 0.0019333 pF | 2.14 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 108 | 0.74 ps (2.50 %) | slew | 0.0706 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 108 | 0.61 ps (2.06 %) | slew | 0.0446 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 108 | 0.56 ps (2.18 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 108 | 1.22 ps (2.92 %) | slew | 1.0556 ns, 0.0019333 pF | 2.10 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 108 | 0.95 ps (2.63 %) | slew | 1.6778 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | fall | 108 | 0.51 ps (1.65 %) | slew | 0.1224 ns, 0.0103333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 108 | 0.51 ps (1.81 %) | slew | 0.0706 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 108 | 1.03 ps (2.71 %) | slew | 0.8482 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 108 | 0.86 ps (3.00 %) | slew | 0.0446 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 108 | 0.99 ps (3.04 %) | slew | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 108 | 0.76 ps (2.45 %) | slew | 0.4332 ns, 0.0103333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 108 | 1.24 ps (3.09 %) | slew | 2.0926 ns, 0.0019333 pF | 2.01 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 108 | 1.11 ps (3.01 %) | slew | 1.6778 ns, 0.0056667 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall | 96 | 5.02 ps (1.24 %) | delay | 1.6778 ns, 0.0047333 pF | 20.30 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 96 | 5.49 ps (1.26 %) | delay | 1.6778 ns, 0.0047333 pF | 21.73 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 96 | 8.59 ps (1.37 %) | delay | 1.6778 ns, 0.0047333 pF | 31.27 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | fall | 108 | 0.61 ps (2.29 %) | slew | 2.0926 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | rise | 108 | 0.54 ps (2.33 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | fall | 108 | 0.60 ps (2.24 %) | slew | 0.2776 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | rise | 108 | 0.54 ps (2.33 %) | slew | 0.2776 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | fall | 108 | 0.61 ps (1.77 %) | slew | 0.2776 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | rise | 108 | 0.58 ps (1.95 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | fall | 108 | 0.62 ps (1.78 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | rise | 108 | 0.57 ps (1.91 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 108 | 0.63 ps (3.01 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 108 | 0.62 ps (2.93 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 108 | 0.76 ps (1.98 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 108 | 0.95 ps (2.42 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 108 | 1.63 ps (4.58 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | rise | 108 | 1.56 ps (4.32 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 108 | 1.63 ps (4.72 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 108 | 0.77 ps (3.21 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 108 | 1.58 ps (2.90 %) | slew | 1.0556 ns, 0.0019333 pF | 2.73 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 108 | 2.56 ps (3.13 %) | slew | 1.6778 ns, 0.0028667 pF | 4.08 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 108 | 3.46 ps (3.34 %) | slew | 2.0926 ns, 0.0084667 pF | 5.17 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 108 | 3.35 ps (4.90 %) | slew | 1.6778 ns, 0.0028667 pF | 3.42 ps | pass |
