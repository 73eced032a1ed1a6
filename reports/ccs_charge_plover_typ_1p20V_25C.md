# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --check charge --report build/reports/ccs_charge_plover_typ_1p20V_25C.csv --summary reports/ccs_charge_plover_typ_1p20V_25C.md` at source fingerprint fcc1d1830f64d076. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 70 | 0.49 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 70 | 0.23 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 70 | 0.26 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 70 | 0.20 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 70 | 0.41 % | 1.263 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 70 | 0.58 % | 0.0966 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 70 | 0.17 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 70 | 0.17 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q | fall | 70 | 0.45 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 70 | 0.22 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 70 | 0.22 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 70 | 0.17 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 70 | 0.47 % | 0.3294 ns, 0.0122 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 70 | 0.44 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 70 | 0.20 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 70 | 0.13 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall | 63 | 0.72 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 63 | 0.27 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 63 | 0.53 % | 0.0966 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | fall | 70 | 0.60 % | 1.263 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | rise | 70 | 0.19 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | fall | 70 | 0.56 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | rise | 70 | 0.20 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | fall | 70 | 0.47 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | rise | 70 | 0.15 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | fall | 70 | 0.47 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | rise | 70 | 0.16 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 70 | 0.55 % | 0.0186 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 70 | 0.65 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 70 | 0.17 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 70 | 0.19 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 70 | 0.21 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | rise | 70 | 0.21 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 70 | 0.25 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 70 | 0.23 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 70 | 0.18 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 70 | 0.12 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 70 | 0.32 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 70 | 0.12 % | 0.0186 ns, 0.0066 pF | 3 % | pass |
