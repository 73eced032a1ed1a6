# Receiver capacitance of plover_typ_1p20V_25C.lib against ramp runs

Made by `plover receiver --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dlhq_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/receiver.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/receiver.md` at source fingerprint 6d554e868a4c421f. Each point is the largest over the card's states of the charge that a separate ramp deck draws between the input's own threshold crossings, at one third and two thirds along every slew interval, against linear interpolation of the written table. Generated file.

| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D | receiver_capacitance1_fall | 18 | 0.0202 fF (1.01 %) | 0.0446 ns | 0.1000 fF | pass |
| sg13g2_dlhq_1 | D | receiver_capacitance1_rise | 18 | 0.0328 fF (1.61 %) | 0.0446 ns | 0.1000 fF | pass |
| sg13g2_dlhq_1 | D | receiver_capacitance2_fall | 18 | 0.0484 fF (1.13 %) | 0.2776 ns | 0.1289 fF | pass |
| sg13g2_dlhq_1 | D | receiver_capacitance2_rise | 18 | 0.0434 fF (0.99 %) | 0.2776 ns | 0.1313 fF | pass |
| sg13g2_dlhq_1 | GATE | receiver_capacitance1_fall | 18 | 0.0186 fF (0.79 %) | 0.0446 ns | 0.1000 fF | pass |
| sg13g2_dlhq_1 | GATE | receiver_capacitance1_rise | 18 | 0.0266 fF (1.16 %) | 0.0446 ns | 0.1000 fF | pass |
| sg13g2_dlhq_1 | GATE | receiver_capacitance2_fall | 18 | 0.0704 fF (1.43 %) | 0.4332 ns | 0.1477 fF | pass |
| sg13g2_dlhq_1 | GATE | receiver_capacitance2_rise | 18 | 0.0527 fF (1.01 %) | 0.3813 ns | 0.1570 fF | pass |
