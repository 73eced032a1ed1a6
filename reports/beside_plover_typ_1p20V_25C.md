# Our cells beside the kit's library

Made by `plover beside --library lib/plover_typ_1p20V_25C.lib --summary reports/beside_plover_typ_1p20V_25C.md` at source fingerprint 176658e1ba8eb7ce. Yosys mapped each design, OpenSTA read the kit's typical library first and ours after it, wrote SDF and read it back, and every SDF entry of our cells was compared with the specify block of the kit's Verilog model. Generated file.

| Design | Mapped onto | Instances of our cells | Registers, all of our cells | Minimum period, kit alone | Minimum period, kit first and ours after | Minimum period, ours first | Problems |
|---|---|---|---|---|---|---|---|
| gcd | the kit's cells | 35 | 35 | 3.0985 ns | 3.1003 ns | 3.0985 ns | 0 |
| map_check | our cells, the kit's for logic | 29 | 28 | not run | 0.4921 ns | 0.4746 ns | 0 |
| sdf_cells | written as instances | 6 | 5 | not run | no register path | no register path | 0 |

## Tables that OpenSTA takes

OpenSTA links each instance to the cell of the library read first and times it from the cell of that name in the library read last. The rows compare, on the designs of our cells alone, the SDF written with the kit's library first and ours after it with the SDF of our library read alone.

- sdf_cells: 67 entries equal to those of our library alone. With our library read first instead, every register links to it (5 of 5), and 67 of 67 entries equal those of the kit's library alone.

| Cause | Open row | gcd | map_check | sdf_cells |
|---|---|---|---|---|
| a state-dependent group of ours, which OpenSTA does not use where the kit's cell is the linked one | none | 0 | 0 | 22 |
| taken from the kit's cell, because ours has no such group: min_pulse_width is not written yet | plover:min_pulse_width | 0 | 0 | 16 |

## OpenSTA warnings

OpenSTA pairs the cells of the same name in the two libraries and warns, in both directions, about each port and timing group that one has and the other lacks. Each warning comes once for each analysis point.

| Warning | Cause | Open row | gcd | map_check | sdf_cells |
|---|---|---|---|---|---|
| 1110 | VDD and VSS are pg_pin groups in our cells, which the kit's library does not write | none | 24 | 24 | 24 |
| 1111 | a state-dependent group of ours (with a when), beside which we write the default group that the kit's cell pairs with | none | 44 | 44 | 44 |
| 1111 | min_pulse_width is not written yet | plover:min_pulse_width | 22 | 22 | 22 |

## SDF entries against the kit's Verilog models

Each path and timing check of the specify block of every instance of our cells needs an SDF entry with the model's own condition. The rows count what stays unmatched.

| Cause | Open row | gcd | map_check | sdf_cells |
|---|---|---|---|---|
| OpenSTA 3.1.0 writes no SDF entry for non_seq_setup_rising or non_seq_hold_rising, from the kit's library too | plover:sdf:non_seq | 0 | 8 | 2 |

## Problems

None.
