# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/receiver.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/receiver.md` at source fingerprint 66e1c0bbf91fa6c4. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance1_fall | 26 | 0.0075 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance1_rise | 26 | 0.0087 fF (0.32 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance2_fall | 26 | 0.0280 fF (0.69 %) | 0.1224 ns | 0.1209 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance2_rise | 26 | 0.0254 fF (0.60 %) | 0.1224 ns | 0.1266 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance1_fall | 26 | 0.0057 fF (0.39 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance1_rise | 26 | 0.0080 fF (0.53 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance2_fall | 26 | 0.0359 fF (1.06 %) | 1.6778 ns | 0.1013 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance2_rise | 26 | 0.0268 fF (0.84 %) | 0.3035 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0038 fF (0.22 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0043 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0135 fF (0.40 %) | 0.8482 ns | 0.1011 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0155 fF (0.69 %) | 0.1224 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance1_fall | 26 | 0.0099 fF (0.50 %) | 0.7445 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance1_rise | 26 | 0.0093 fF (0.47 %) | 0.7445 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance2_fall | 26 | 0.0254 fF (1.16 %) | 0.0706 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance2_rise | 26 | 0.0169 fF (0.82 %) | 0.0446 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance1_fall | 26 | 0.0139 fF (0.35 %) | 1.6778 ns | 0.1206 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance1_rise | 26 | 0.0522 fF (1.31 %) | 1.6778 ns | 0.1196 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance2_fall | 26 | 0.0444 fF (0.84 %) | 0.1224 ns | 0.1581 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance2_rise | 26 | 0.0380 fF (0.90 %) | 0.0706 ns | 0.1263 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance1_fall | 26 | 0.0110 fF (0.21 %) | 1.6778 ns | 0.1555 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance1_rise | 26 | 0.0831 fF (1.35 %) | 1.6778 ns | 0.1846 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance2_fall | 26 | 0.0226 fF (0.47 %) | 0.0316 ns | 0.1436 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance2_rise | 26 | 0.0629 fF (0.98 %) | 0.0706 ns | 0.1926 fF | pass |
