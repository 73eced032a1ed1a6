# CCS playback check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --check playback --report build/reports/ccs_playback_plover_typ_1p20V_25C.csv --summary reports/ccs_playback_plover_typ_1p20V_25C.md` at source fingerprint fcc1d1830f64d076. Each point lies one third or two thirds along an interval of both axes of the vector grid. The current at the point is rebuilt from the four neighbouring vectors by bilinear interpolation of the times at which each reaches fixed shares of the swing on its own load, driven as a PWL current into the point's load in ngspice, and its delay and slew are compared with the transistor run at the same point in the side state with the slowest delay, the state that the vectors hold. Generated file.

| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 108 | 4.54 ps (1.08 %) | delay | 1.6778 ns, 0.0028667 pF | 20.94 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 108 | 4.70 ps (1.02 %) | delay | 1.6778 ns, 0.0028667 pF | 23.12 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 108 | 0.69 ps (1.87 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 108 | 0.54 ps (1.81 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 108 | 0.42 ps (2.00 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 108 | 8.07 ps (1.26 %) | delay | 1.6778 ns, 0.0028667 pF | 32.06 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 108 | 0.73 ps (1.76 %) | slew | 0.0706 ns, 0.0019333 pF | 2.06 ps | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 108 | 0.79 ps (2.40 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | fall | 108 | 4.73 ps (1.06 %) | delay | 1.6778 ns, 0.0028667 pF | 22.33 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 108 | 4.78 ps (0.95 %) | delay | 1.6778 ns, 0.0028667 pF | 25.13 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 108 | 0.70 ps (2.01 %) | slew | 0.537 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 108 | 0.59 ps (2.07 %) | slew | 0.0446 ns, 0.0028667 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 108 | 0.62 ps (2.26 %) | slew | 0.1482 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 108 | 0.56 ps (2.41 %) | slew | 0.0706 ns, 0.0047333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 108 | 0.86 ps (2.20 %) | slew | 0.1482 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 108 | 0.85 ps (2.88 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall | 96 | 4.95 ps (1.22 %) | delay | 1.6778 ns, 0.0047333 pF | 20.30 ps | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 96 | 5.37 ps (1.24 %) | delay | 1.6778 ns, 0.0047333 pF | 21.74 ps | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 96 | 8.52 ps (1.36 %) | delay | 1.6778 ns, 0.0047333 pF | 31.28 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | fall | 108 | 0.39 ps (1.06 %) | slew | 0.1482 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | rise | 108 | 8.25 ps (0.83 %) | delay | 0.0446 ns, 0.26 pF | 49.98 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | fall | 108 | 0.39 ps (1.06 %) | slew | 0.1482 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | rise | 108 | 8.30 ps (0.83 %) | delay | 0.0446 ns, 0.26 pF | 49.98 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | fall | 108 | 0.55 ps (1.60 %) | slew | 0.0706 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | rise | 108 | 0.45 ps (1.51 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | fall | 108 | 0.53 ps (1.53 %) | slew | 0.2776 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | rise | 108 | 0.45 ps (1.52 %) | slew | 1.0556 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 108 | 5.88 ps (1.19 %) | delay | 1.6778 ns, 0.0028667 pF | 24.60 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 108 | 0.57 ps (2.70 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 108 | 0.60 ps (1.55 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 108 | 0.62 ps (1.58 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 108 | 1.34 ps (3.77 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | rise | 108 | 1.58 ps (4.21 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 108 | 1.45 ps (4.17 %) | slew | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 108 | 6.92 ps (1.57 %) | delay | 1.6778 ns, 0.0028667 pF | 22.07 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 108 | 1.90 ps (2.60 %) | slew | 1.6778 ns, 0.0028667 pF | 3.66 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 108 | 3.04 ps (3.46 %) | slew | 1.6778 ns, 0.0028667 pF | 4.39 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 108 | 3.49 ps (3.37 %) | slew | 2.0926 ns, 0.0084667 pF | 5.18 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 108 | 3.25 ps (4.75 %) | slew | 1.6778 ns, 0.0028667 pF | 3.42 ps | pass |
