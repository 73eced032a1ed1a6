# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --report build/reports/receiver_plover_typ_1p20V_25C.csv --summary reports/receiver_plover_typ_1p20V_25C.md` at source fingerprint 80dee105d5084d33. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | receiver_capacitance1_fall | 26 | 0.0075 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.26 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance2_fall | 26 | 0.0251 fF (0.64 %) | 0.1224 ns | 0.1186 fF | pass |
| sg13g2_dfrbp_1 | CLK | receiver_capacitance2_rise | 26 | 0.0278 fF (0.66 %) | 0.1224 ns | 0.1260 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance1_fall | 26 | 0.0032 fF (0.22 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance1_rise | 26 | 0.0049 fF (0.33 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance2_fall | 26 | 0.0263 fF (0.98 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | D | receiver_capacitance2_rise | 26 | 0.0181 fF (0.73 %) | 0.18695 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0075 fF (0.18 %) | 1.6778 ns | 0.1273 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0148 fF (0.34 %) | 0.7445 ns | 0.1305 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0443 fF (0.67 %) | 0.7445 ns | 0.1980 fF | pass |
| sg13g2_dfrbp_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0389 fF (0.89 %) | 0.0251 ns | 0.1315 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance1_fall | 26 | 0.0076 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.26 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance2_fall | 26 | 0.0251 fF (0.63 %) | 0.1224 ns | 0.1186 fF | pass |
| sg13g2_dfrbp_2 | CLK | receiver_capacitance2_rise | 26 | 0.0278 fF (0.66 %) | 0.1224 ns | 0.1259 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance1_fall | 26 | 0.0032 fF (0.22 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance1_rise | 26 | 0.0049 fF (0.33 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance2_fall | 26 | 0.0263 fF (0.98 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | D | receiver_capacitance2_rise | 26 | 0.0181 fF (0.73 %) | 0.18695 ns | 0.1000 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance1_fall | 26 | 0.0075 fF (0.18 %) | 1.6778 ns | 0.1273 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance1_rise | 26 | 0.0148 fF (0.34 %) | 0.7445 ns | 0.1305 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance2_fall | 26 | 0.0423 fF (0.64 %) | 0.7445 ns | 0.1987 fF | pass |
| sg13g2_dfrbp_2 | RESET_B | receiver_capacitance2_rise | 26 | 0.0389 fF (0.89 %) | 0.0251 ns | 0.1314 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance1_fall | 26 | 0.0076 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.26 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance2_fall | 26 | 0.0369 fF (0.64 %) | 0.4332 ns | 0.1736 fF | pass |
| sg13g2_dfrbpq_1 | CLK | receiver_capacitance2_rise | 26 | 0.0280 fF (0.67 %) | 0.1224 ns | 0.1261 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance1_fall | 26 | 0.0032 fF (0.22 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance1_rise | 26 | 0.0049 fF (0.33 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance2_fall | 26 | 0.0263 fF (0.98 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | D | receiver_capacitance2_rise | 26 | 0.0181 fF (0.73 %) | 0.18695 ns | 0.1000 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0075 fF (0.18 %) | 1.6778 ns | 0.1273 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0148 fF (0.34 %) | 0.7445 ns | 0.1305 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0462 fF (0.70 %) | 0.7445 ns | 0.1968 fF | pass |
| sg13g2_dfrbpq_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0389 fF (0.89 %) | 0.0251 ns | 0.1315 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance1_fall | 26 | 0.0077 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance1_rise | 26 | 0.0083 fF (0.26 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance2_fall | 26 | 0.0321 fF (0.80 %) | 0.1224 ns | 0.1209 fF | pass |
| sg13g2_sdfbbp_1 | CLK | receiver_capacitance2_rise | 26 | 0.0272 fF (0.65 %) | 0.1224 ns | 0.1263 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance1_fall | 26 | 0.0044 fF (0.30 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance1_rise | 26 | 0.0061 fF (0.41 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance2_fall | 26 | 0.0357 fF (1.06 %) | 1.6778 ns | 0.1013 fF | pass |
| sg13g2_sdfbbp_1 | D | receiver_capacitance2_rise | 26 | 0.0278 fF (0.87 %) | 0.3035 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance1_fall | 26 | 0.0038 fF (0.22 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance1_rise | 26 | 0.0043 fF (0.24 %) | 1.6778 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance2_fall | 26 | 0.0323 fF (0.96 %) | 0.8482 ns | 0.1011 fF | pass |
| sg13g2_sdfbbp_1 | RESET_B | receiver_capacitance2_rise | 26 | 0.0158 fF (0.70 %) | 0.1224 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance1_fall | 26 | 0.0096 fF (0.49 %) | 0.7445 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance1_rise | 26 | 0.0090 fF (0.46 %) | 0.7445 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance2_fall | 26 | 0.0236 fF (1.08 %) | 0.0706 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCD | receiver_capacitance2_rise | 26 | 0.0161 fF (0.78 %) | 0.0446 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance1_fall | 26 | 0.0127 fF (0.32 %) | 1.6778 ns | 0.1190 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance1_rise | 26 | 0.0085 fF (0.28 %) | 0.0251 ns | 0.1000 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance2_fall | 26 | 0.0371 fF (0.82 %) | 0.0706 ns | 0.1349 fF | pass |
| sg13g2_sdfbbp_1 | SCE | receiver_capacitance2_rise | 26 | 0.0534 fF (1.09 %) | 0.1482 ns | 0.1469 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance1_fall | 26 | 0.0110 fF (0.21 %) | 1.6778 ns | 0.1555 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance1_rise | 26 | 0.0275 fF (0.48 %) | 0.7445 ns | 0.1709 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance2_fall | 26 | 0.0362 fF (0.41 %) | 0.8482 ns | 0.2634 fF | pass |
| sg13g2_sdfbbp_1 | SET_B | receiver_capacitance2_rise | 26 | 0.0636 fF (0.99 %) | 0.0706 ns | 0.1927 fF | pass |
