# CCS charge check of plover_typ_1p20V_25C.lib

Made by `plover ccs --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_slgcp_1 --check charge --report build/reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/ccs_charge.csv --summary reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/ccs_charge.md` at source fingerprint cf868c539d3bd64a. Each vector of the library is integrated over its time points and compared with its load capacitance times the output voltage change over the same span in the raw waveform of the transistor run. Generated file.

| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1 | CLK-GCLK | fall | 120 | 0.70 % | 0.0186 ns, 0.001 pF | 3 % | pass |
| sg13g2_slgcp_1 | CLK-GCLK | rise | 120 | 0.33 % | 0.0186 ns, 0.001 pF | 3 % | pass |
