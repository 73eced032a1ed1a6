# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/receiver.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/receiver.md` at source fingerprint cd1447ed23e1fab0. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | receiver_capacitance1_fall | 26 | 0.0074 fF (0.23 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.31 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance2_fall | 26 | 0.0318 fF (0.55 %) | 0.4332 ns | 0.1735 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance2_rise | 26 | 0.0290 fF (0.65 %) | 0.1482 ns | 0.1342 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance1_fall | 26 | 0.0031 fF (0.21 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance1_rise | 26 | 0.0051 fF (0.43 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance2_fall | 26 | 0.0268 fF (1.00 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance2_rise | 26 | 0.0170 fF (0.63 %) | 1.0556 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0069 fF (0.18 %) | 0.0251 ns | 0.1154 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0149 fF (0.34 %) | 0.7445 ns | 0.1307 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0430 fF (0.65 %) | 0.7445 ns | 0.1980 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0382 fF (0.87 %) | 0.0251 ns | 0.1314 fF | pass |
