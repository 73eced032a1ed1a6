# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_slgcp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/receiver.csv --summary reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/receiver.md` at source fingerprint cf868c539d3bd64a. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1 | CLK | receiver_capacitance1_fall | 28 | 0.0108 fF (0.24 %) | 0.0251 ns | 0.1372 fF | pass |
| sg13g2_slgcp_1 | CLK | receiver_capacitance1_rise | 28 | 0.0143 fF (0.33 %) | 0.0251 ns | 0.1314 fF | pass |
| sg13g2_slgcp_1 | CLK | receiver_capacitance2_fall | 28 | 0.1229 fF (1.36 %) | 0.4332 ns | 0.2721 fF | pass |
| sg13g2_slgcp_1 | CLK | receiver_capacitance2_rise | 28 | 0.0325 fF (0.53 %) | 0.0511 ns | 0.1840 fF | pass |
| sg13g2_slgcp_1 | GATE | receiver_capacitance1_fall | 28 | 0.0063 fF (0.33 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_slgcp_1 | GATE | receiver_capacitance1_rise | 28 | 0.0118 fF (0.59 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_slgcp_1 | GATE | receiver_capacitance2_fall | 28 | 0.0544 fF (1.24 %) | 0.3813 ns | 0.1320 fF | pass |
| sg13g2_slgcp_1 | GATE | receiver_capacitance2_rise | 28 | 0.0337 fF (0.80 %) | 0.1611 ns | 0.1261 fF | pass |
| sg13g2_slgcp_1 | SCE | receiver_capacitance1_fall | 28 | 0.0135 fF (0.52 %) | 0.7445 ns | 0.1000 fF | pass |
| sg13g2_slgcp_1 | SCE | receiver_capacitance1_rise | 28 | 0.0071 fF (0.35 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_slgcp_1 | SCE | receiver_capacitance2_fall | 28 | 0.0418 fF (1.03 %) | 0.3813 ns | 0.1220 fF | pass |
| sg13g2_slgcp_1 | SCE | receiver_capacitance2_rise | 28 | 0.0134 fF (0.36 %) | 0.2258 ns | 0.1130 fF | pass |
