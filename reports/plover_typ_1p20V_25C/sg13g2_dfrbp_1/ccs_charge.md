# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 --check charge --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/ccs_charge.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/ccs_charge.md` at source fingerprint cd1447ed23e1fab0. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-Q | fall | 70 | 0.49 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q | rise | 70 | 0.23 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | fall | 70 | 0.26 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | CLK-Q_N | rise | 70 | 0.20 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q | fall | 70 | 0.53 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@!CLK | fall | 70 | 0.41 % | 1.263 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q@CLK | fall | 70 | 0.58 % | 0.0966 ns, 0.0038 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@!CLK | rise | 70 | 0.17 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_1 | RESET_B-Q_N@CLK | rise | 70 | 0.17 % | 0.3294 ns, 0.001 pF | 3 % | pass |
