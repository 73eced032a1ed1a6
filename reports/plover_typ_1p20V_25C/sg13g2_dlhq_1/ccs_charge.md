# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dlhq_1 --check charge --report build/reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/ccs_charge.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/ccs_charge.md` at source fingerprint 6d554e868a4c421f. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D-Q | fall | 63 | 0.63 % | 0.0966 ns, 0.001 pF | 3 % | pass |
| sg13g2_dlhq_1 | D-Q | rise | 63 | 0.31 % | 0.6408 ns, 0.001 pF | 3 % | pass |
| sg13g2_dlhq_1 | GATE-Q | fall | 63 | 0.64 % | 0.174 ns, 0.001 pF | 3 % | pass |
| sg13g2_dlhq_1 | GATE-Q | rise | 63 | 0.28 % | 0.3294 ns, 0.001 pF | 3 % | pass |
