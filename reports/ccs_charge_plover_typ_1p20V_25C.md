# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --check charge --report build/reports/ccs_charge_plover_typ_1p20V_25C.csv --summary reports/ccs_charge_plover_typ_1p20V_25C.md` at source fingerprint 80dee105d5084d33. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 70 | 0.90 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 70 | 0.39 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 70 | 0.42 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 70 | 0.87 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 70 | 1.18 % | 0.6408 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 70 | 1.27 % | 0.6408 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 70 | 0.52 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 70 | 0.65 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q | fall | 70 | 0.85 % | 0.6408 ns, 0.0122 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 70 | 0.29 % | 0.174 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 70 | 0.68 % | 0.3294 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 70 | 0.98 % | 1.263 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 70 | 1.05 % | 0.0966 ns, 0.0122 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 70 | 1.08 % | 0.174 ns, 0.0122 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 70 | 0.81 % | 0.3294 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 70 | 0.75 % | 0.174 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | CLK-Q | fall | 63 | 0.81 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 63 | 0.80 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 63 | 1.30 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | fall | 70 | 1.32 % | 0.3294 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&!SCE | rise | 70 | 0.53 % | 0.6408 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | fall | 70 | 1.31 % | 0.3294 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@RESET_B&SET_B&SCE | rise | 70 | 0.53 % | 0.6408 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | fall | 70 | 0.28 % | 0.3294 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&!SCE | rise | 70 | 0.37 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | fall | 70 | 0.28 % | 0.3294 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@RESET_B&SET_B&SCE | rise | 70 | 0.38 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 70 | 1.28 % | 1.263 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 70 | 1.29 % | 0.174 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 70 | 0.35 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 70 | 0.56 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 70 | 0.71 % | 2.5074 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&CLK | rise | 70 | 0.62 % | 2.5074 ns, 0.0066 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 70 | 0.65 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 70 | 0.65 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 70 | 0.37 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 70 | 0.34 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 70 | 0.46 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 70 | 0.37 % | 0.0966 ns, 0.001 pF | 3 % | pass |
