# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --report build/reports/receiver_plover_typ_1p20V_25C.csv --summary reports/receiver_plover_typ_1p20V_25C.md` at source fingerprint fcc1d1830f64d076. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | receiver_capacitance1_fall | 26 | 0.0074 fF (0.23 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.31 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance2_fall | 26 | 0.0318 fF (0.55 %) | 0.4332 ns | 0.1735 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance2_rise | 26 | 0.0270 fF (0.64 %) | 0.1224 ns | 0.1260 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance1_fall | 26 | 0.0031 fF (0.21 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance1_rise | 26 | 0.0052 fF (0.44 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance2_fall | 26 | 0.0268 fF (1.00 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance2_rise | 26 | 0.0170 fF (0.63 %) | 1.0556 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0069 fF (0.18 %) | 0.0251 ns | 0.1154 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0155 fF (0.36 %) | 0.7445 ns | 0.1305 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0430 fF (0.65 %) | 0.7445 ns | 0.1980 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0384 fF (0.88 %) | 0.0251 ns | 0.1314 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance1_fall | 26 | 0.0074 fF (0.23 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.31 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance2_fall | 26 | 0.0317 fF (0.55 %) | 0.4332 ns | 0.1735 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance2_rise | 26 | 0.0270 fF (0.64 %) | 0.1224 ns | 0.1259 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance1_fall | 26 | 0.0031 fF (0.21 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance1_rise | 26 | 0.0052 fF (0.44 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance2_fall | 26 | 0.0268 fF (1.00 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance2_rise | 26 | 0.0170 fF (0.63 %) | 1.0556 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance1_fall | 26 | 0.0069 fF (0.18 %) | 0.0251 ns | 0.1154 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance1_rise | 26 | 0.0155 fF (0.36 %) | 0.7445 ns | 0.1305 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance2_fall | 26 | 0.0408 fF (0.62 %) | 0.8482 ns | 0.1973 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance2_rise | 26 | 0.0383 fF (0.87 %) | 0.0251 ns | 0.1314 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance1_fall | 26 | 0.0073 fF (0.23 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance1_rise | 26 | 0.0084 fF (0.31 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance2_fall | 26 | 0.0316 fF (0.55 %) | 0.4332 ns | 0.1735 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance2_rise | 26 | 0.0271 fF (0.64 %) | 0.1224 ns | 0.1261 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance1_fall | 26 | 0.0031 fF (0.21 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance1_rise | 26 | 0.0052 fF (0.44 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance2_fall | 26 | 0.0268 fF (1.00 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance2_rise | 26 | 0.0170 fF (0.63 %) | 1.0556 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0070 fF (0.18 %) | 0.0251 ns | 0.1153 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0155 fF (0.36 %) | 0.7445 ns | 0.1305 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0443 fF (0.68 %) | 0.7445 ns | 0.1968 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0385 fF (0.88 %) | 0.0251 ns | 0.1314 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance1_fall | 26 | 0.0075 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance1_rise | 26 | 0.0084 fF (0.31 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance2_fall | 26 | 0.0280 fF (0.69 %) | 0.1224 ns | 0.1209 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance2_rise | 26 | 0.0264 fF (0.63 %) | 0.1224 ns | 0.1262 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance1_fall | 26 | 0.0057 fF (0.39 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance1_rise | 26 | 0.0081 fF (0.54 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance2_fall | 26 | 0.0358 fF (1.06 %) | 1.6778 ns | 0.1013 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance2_rise | 26 | 0.0268 fF (0.84 %) | 0.3035 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0038 fF (0.22 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0044 fF (0.29 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0335 fF (0.99 %) | 0.8482 ns | 0.1011 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0155 fF (0.69 %) | 0.1224 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance1_fall | 26 | 0.0099 fF (0.50 %) | 0.7445 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance1_rise | 26 | 0.0093 fF (0.47 %) | 0.7445 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance2_fall | 26 | 0.0259 fF (1.18 %) | 0.0706 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance2_rise | 26 | 0.0169 fF (0.82 %) | 0.0446 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance1_fall | 26 | 0.0125 fF (0.32 %) | 1.6778 ns | 0.1190 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance1_rise | 26 | 0.0124 fF (0.41 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance2_fall | 26 | 0.0373 fF (0.83 %) | 0.0706 ns | 0.1349 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance2_rise | 26 | 0.0513 fF (1.05 %) | 0.1482 ns | 0.1469 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance1_fall | 26 | 0.0110 fF (0.21 %) | 1.6778 ns | 0.1555 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance1_rise | 26 | 0.0280 fF (0.49 %) | 0.7445 ns | 0.1709 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance2_fall | 26 | 0.0339 fF (0.39 %) | 0.8482 ns | 0.2634 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance2_rise | 26 | 0.0629 fF (0.98 %) | 0.0706 ns | 0.1926 fF | pass |
