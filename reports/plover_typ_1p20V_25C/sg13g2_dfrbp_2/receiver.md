# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_2 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/receiver.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/receiver.md` at source fingerprint 91c615e306a861e7. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | receiver_capacitance1_fall | 26 | 0.0074 fF (0.23 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.31 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance2_fall | 26 | 0.0317 fF (0.55 %) | 0.4332 ns | 0.1735 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance2_rise | 26 | 0.0271 fF (0.65 %) | 0.1224 ns | 0.1259 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance1_fall | 26 | 0.0031 fF (0.21 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance1_rise | 26 | 0.0051 fF (0.43 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance2_fall | 26 | 0.0268 fF (1.00 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance2_rise | 26 | 0.0170 fF (0.63 %) | 1.0556 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance1_fall | 26 | 0.0069 fF (0.18 %) | 0.0251 ns | 0.1154 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance1_rise | 26 | 0.0149 fF (0.34 %) | 0.7445 ns | 0.1307 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance2_fall | 26 | 0.0408 fF (0.62 %) | 0.8482 ns | 0.1973 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance2_rise | 26 | 0.0381 fF (0.87 %) | 0.0251 ns | 0.1314 fF | pass |
