# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbpq_1 --check charge --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/ccs_charge.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/ccs_charge.md` at source fingerprint f55ee2c843d6aa9a. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK-Q | fall | 63 | 0.72 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | CLK-Q | rise | 63 | 0.27 % | 0.3294 ns, 0.001 pF | 3 % | pass |
| sg13g2_dfrbpq_1 | RESET_B-Q | fall | 63 | 0.53 % | 0.0966 ns, 0.0066 pF | 3 % | pass |
