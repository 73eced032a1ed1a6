# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --check charge --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/ccs_charge.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/ccs_charge.md` at source fingerprint 66e1c0bbf91fa6c4. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | CLK-Q | fall | 117 | 0.60 % | 1.263 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q | rise | 117 | 0.19 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | fall | 117 | 0.60 % | 1.263 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@!SCE | rise | 117 | 0.19 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | fall | 117 | 0.59 % | 0.9519 ns, 0.0038 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q@SCE | rise | 117 | 0.20 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | fall | 117 | 0.47 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N | rise | 117 | 0.15 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | fall | 117 | 0.47 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@!SCE | rise | 117 | 0.15 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | fall | 117 | 0.47 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | CLK-Q_N@SCE | rise | 117 | 0.16 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q | fall | 117 | 0.62 % | 0.0966 ns, 0.0024 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&!CLK | fall | 117 | 0.65 % | 0.0186 ns, 0.0024 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q@SET_B&CLK | fall | 117 | 0.62 % | 0.0966 ns, 0.0024 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N | rise | 117 | 0.18 % | 1.8852 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&!CLK | rise | 117 | 0.19 % | 1.8852 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | RESET_B-Q_N@SET_B&CLK | rise | 117 | 0.18 % | 1.8852 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@!RESET_B&!CLK | rise | 117 | 0.21 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&!CLK | rise | 117 | 0.25 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q@RESET_B&CLK | rise | 117 | 0.23 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&!CLK | fall | 117 | 0.18 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@!RESET_B&CLK | fall | 117 | 0.12 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&!CLK | fall | 117 | 0.32 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_sdfbbp_1 | SET_B-Q_N@RESET_B&CLK | fall | 117 | 0.12 % | 0.0186 ns, 0.0066 pF | 3 % | pass |
