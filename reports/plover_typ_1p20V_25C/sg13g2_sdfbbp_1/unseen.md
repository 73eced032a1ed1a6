# Unseen points of plover_typ_1p20V_25C.lib

Made by `plover unseen --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/unseen.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/unseen.md` at source fingerprint 66e1c0bbf91fa6c4. Each point is a direct ngspice run against bilinear interpolation of the written table, at one third and two thirds along every interval of both axes. Simulated before counts the points that characterisation or grid refinement also runs on this grid. Generated file.

| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | CLK-Q | cell_fall | 192 | 0 | 2.31 ps (0.65 %) | 0.4332 ns, 0.0019333 pF | 17.74 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q | cell_rise | 192 | 0 | 2.44 ps (0.61 %) | 0.4332 ns, 0.0019333 pF | 19.94 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q | fall_transition | 192 | 0 | 0.21 ps (0.58 %) | 0.0446 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q | rise_transition | 192 | 0 | 0.27 ps (0.48 %) | 0.4332 ns, 0.0112667 pF | 2.77 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | cell_fall | 192 | 0 | 2.31 ps (0.65 %) | 0.4332 ns, 0.0019333 pF | 17.74 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | cell_rise | 192 | 0 | 2.44 ps (0.61 %) | 0.4332 ns, 0.0019333 pF | 19.94 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | fall_transition | 192 | 0 | 0.30 ps (0.83 %) | 2.0926 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | rise_transition | 192 | 0 | 0.27 ps (0.48 %) | 0.4332 ns, 0.0112667 pF | 2.77 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | cell_fall | 192 | 0 | 2.31 ps (0.65 %) | 0.4332 ns, 0.0019333 pF | 17.74 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | cell_rise | 192 | 0 | 2.45 ps (0.61 %) | 0.4332 ns, 0.0019333 pF | 19.94 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | fall_transition | 192 | 0 | 0.21 ps (0.91 %) | 0.4332 ns, 0.0033333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | rise_transition | 192 | 0 | 0.27 ps (0.48 %) | 0.4332 ns, 0.0112667 pF | 2.77 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | cell_fall | 192 | 0 | 3.21 ps (0.76 %) | 0.4332 ns, 0.0196667 pF | 21.01 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | cell_rise | 192 | 0 | 2.42 ps (0.77 %) | 0.4332 ns, 0.0019333 pF | 15.77 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | fall_transition | 192 | 0 | 0.33 ps (1.01 %) | 0.2776 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | rise_transition | 192 | 0 | 0.28 ps (0.35 %) | 0.537 ns, 0.0159333 pF | 4.06 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | cell_fall | 192 | 0 | 3.21 ps (0.76 %) | 0.4332 ns, 0.0196667 pF | 21.01 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | cell_rise | 192 | 0 | 2.42 ps (0.77 %) | 0.4332 ns, 0.0019333 pF | 15.77 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | fall_transition | 192 | 0 | 0.33 ps (1.01 %) | 0.2776 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | rise_transition | 192 | 0 | 0.13 ps (0.45 %) | 0.2258 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | cell_fall | 192 | 0 | 3.21 ps (0.76 %) | 0.4332 ns, 0.0196667 pF | 21.01 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | cell_rise | 192 | 0 | 2.41 ps (0.77 %) | 0.4332 ns, 0.0019333 pF | 15.76 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | fall_transition | 192 | 0 | 0.33 ps (1.01 %) | 0.2776 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | rise_transition | 192 | 0 | 0.28 ps (0.34 %) | 0.537 ns, 0.0159333 pF | 4.06 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q | cell_fall | 192 | 0 | 2.85 ps (0.87 %) | 0.4332 ns, 0.0019333 pF | 16.37 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q | fall_transition | 192 | 0 | 0.26 ps (0.70 %) | 0.4332 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | cell_fall | 192 | 0 | 2.87 ps (0.88 %) | 0.4332 ns, 0.0019333 pF | 16.30 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall_transition | 192 | 0 | 0.26 ps (0.84 %) | 2.0926 ns, 0.0061333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | cell_fall | 192 | 0 | 2.85 ps (0.87 %) | 0.4332 ns, 0.0019333 pF | 16.37 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall_transition | 192 | 0 | 0.33 ps (0.89 %) | 0.4332 ns, 0.0084667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N | cell_rise | 192 | 0 | 3.03 ps (1.06 %) | 0.4332 ns, 0.0019333 pF | 14.30 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N | rise_transition | 192 | 0 | 0.32 ps (1.00 %) | 0.8482 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | cell_rise | 192 | 0 | 3.02 ps (1.06 %) | 0.4332 ns, 0.0019333 pF | 14.27 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise_transition | 192 | 0 | 0.22 ps (0.64 %) | 1.6778 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | cell_rise | 192 | 0 | 3.03 ps (1.06 %) | 0.4332 ns, 0.0019333 pF | 14.30 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise_transition | 192 | 0 | 0.32 ps (1.00 %) | 0.8482 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q | cell_rise | 192 | 0 | 3.52 ps (1.33 %) | 0.4332 ns, 0.0019333 pF | 13.27 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q | rise_transition | 192 | 0 | 0.48 ps (1.56 %) | 1.6778 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | cell_rise | 192 | 0 | 3.41 ps (1.27 %) | 0.4332 ns, 0.0019333 pF | 13.37 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise_transition | 192 | 0 | 0.55 ps (1.54 %) | 2.0926 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | cell_rise | 192 | 0 | 3.31 ps (1.22 %) | 0.4332 ns, 0.0019333 pF | 13.60 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | rise_transition | 192 | 0 | 0.69 ps (1.91 %) | 1.4704 ns, 0.0019333 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | cell_rise | 192 | 0 | 3.36 ps (1.28 %) | 0.4332 ns, 0.0019333 pF | 13.16 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise_transition | 192 | 0 | 0.48 ps (1.56 %) | 1.6778 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | cell_rise | 192 | 0 | 3.52 ps (1.33 %) | 0.4332 ns, 0.0019333 pF | 13.27 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise_transition | 192 | 0 | 0.24 ps (1.10 %) | 0.537 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N | cell_fall | 192 | 0 | 3.39 ps (1.54 %) | 0.4332 ns, 0.0019333 pF | 11.02 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N | fall_transition | 192 | 0 | 0.66 ps (1.64 %) | 0.537 ns, 0.0014667 pF | 2.01 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | cell_fall | 192 | 0 | 3.43 ps (1.54 %) | 0.4332 ns, 0.0019333 pF | 11.14 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall_transition | 192 | 0 | 2.64 ps (1.84 %) | 2.3 ns, 0.0159333 pF | 7.18 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | cell_fall | 192 | 0 | 3.40 ps (1.51 %) | 0.4332 ns, 0.0019333 pF | 11.28 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall_transition | 192 | 0 | 0.56 ps (2.42 %) | 0.1482 ns, 0.0014667 pF | 2.00 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | cell_fall | 192 | 0 | 3.37 ps (1.54 %) | 0.4332 ns, 0.0019333 pF | 10.92 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall_transition | 192 | 0 | 2.33 ps (1.39 %) | 2.3 ns, 0.0476 pF | 8.41 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | cell_fall | 192 | 0 | 3.39 ps (1.54 %) | 0.4332 ns, 0.0019333 pF | 11.02 ps | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall_transition | 192 | 0 | 1.50 ps (1.86 %) | 2.3 ns, 0.0159333 pF | 4.04 ps | pass |
