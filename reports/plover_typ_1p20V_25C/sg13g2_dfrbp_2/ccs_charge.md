# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_2 --check charge --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/ccs_charge.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/ccs_charge.md` at source fingerprint 91c615e306a861e7. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK-Q | fall | 70 | 0.45 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q | rise | 70 | 0.22 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | fall | 70 | 0.22 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | CLK-Q_N | rise | 70 | 0.17 % | 1.263 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@!CLK | fall | 70 | 0.47 % | 0.3294 ns, 0.0122 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q@CLK | fall | 70 | 0.44 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@!CLK | rise | 70 | 0.20 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbp_2 | RESET_B-Q_N@CLK | rise | 70 | 0.13 % | 1.263 ns, 0.001 pF | 3 % | pass |
