# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbpq_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/receiver.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/receiver.md` at source fingerprint f55ee2c843d6aa9a. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance1_fall | 26 | 0.0073 fF (0.23 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance1_rise | 26 | 0.0084 fF (0.31 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance2_fall | 26 | 0.0316 fF (0.55 %) | 0.4332 ns | 0.1735 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance2_rise | 26 | 0.0272 fF (0.65 %) | 0.1224 ns | 0.1261 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance1_fall | 26 | 0.0031 fF (0.21 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance1_rise | 26 | 0.0051 fF (0.43 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance2_fall | 26 | 0.0268 fF (1.00 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance2_rise | 26 | 0.0171 fF (0.63 %) | 1.0556 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0070 fF (0.18 %) | 0.0251 ns | 0.1153 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0149 fF (0.34 %) | 0.7445 ns | 0.1307 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0443 fF (0.68 %) | 0.7445 ns | 0.1968 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0384 fF (0.88 %) | 0.0251 ns | 0.1314 fF | pass |
