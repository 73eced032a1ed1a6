# Yosys mapping of map_check

Made by `plover map --libraries lib/plover_typ_1p20V_25C.lib lib/ci/plover_ci_typ_1p20V_25C.lib --summary reports/mapping_plover_typ_1p20V_25C.md` at source fingerprint 176658e1ba8eb7ce. Yosys read the design, ran `synth -noabc`, `dfflibmap` and `stat` against each library. Generated file.

## plover_typ_1p20V_25C.lib

Cell area after mapping (Yosys stat): 1103.1552.

| Register | Kind | Bits | Cells that can hold it | Result |
|---|---|---|---|---|
| bank_q | enable | 8 | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1 | 8 bits onto sg13g2_dfrbpq_1; clock gate: 8 bits by clockgate -liberty, 8 bits by clockgate -pos |
| enable_q | enable | 4 | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1 | 4 bits onto sg13g2_dfrbpq_1 |
| latch_q | latch | 4 | sg13g2_dlhq_1 | 4 bits onto sg13g2_dlhq_1 |
| plain_q | plain | 4 | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1 | 4 bits onto sg13g2_dfrbpq_1 |
| reset_q | async reset | 4 | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1 | 4 bits onto sg13g2_dfrbpq_1 |
| set_reset_q | set and reset | 4 | sg13g2_sdfbbp_1 | 4 bits left as $_DFFSR_PPP_ |

## plover_ci_typ_1p20V_25C.lib

Cell area after mapping (Yosys stat): 1052.3520.

| Register | Kind | Bits | Cells that can hold it | Result |
|---|---|---|---|---|
| bank_q | enable | 8 | sg13g2_dfrbp_1 | 8 bits onto sg13g2_dfrbp_1; clock gate: no cell of the library gates a clock |
| enable_q | enable | 4 | sg13g2_dfrbp_1 | 4 bits onto sg13g2_dfrbp_1 |
| latch_q | latch | 4 | none | 4 bits left as $_DLATCH_P_ (no cell of the library holds a register of kind latch) |
| plain_q | plain | 4 | sg13g2_dfrbp_1 | 4 bits onto sg13g2_dfrbp_1 |
| reset_q | async reset | 4 | sg13g2_dfrbp_1 | 4 bits onto sg13g2_dfrbp_1 |
| set_reset_q | set and reset | 4 | none | 4 bits left as $_DFFSR_PPP_ (no cell of the library holds a register of kind set and reset) |

## Findings

- OPEN plover_typ_1p20V_25C.lib set_reset_q/error: Yosys: FF map_check.$auto$ff.cc:337:slice$151 (type $_DFFSR_PPP_) cannot be legalized: dffs with async set and reset are not supported
- OPEN plover_typ_1p20V_25C.lib latch_q/warning: Yosys warning: Latch inferred for signal `\map_check.\latch_q' from process `\map_check.$proc$map_check.v:44$8': $auto$proc_dlatch.cc:547:proc_dlatch$27
- OPEN plover_typ_1p20V_25C.lib set_reset_q/warning: Yosys warning: Complex async reset for dff `\set_reset_q'.
- OPEN plover_typ_1p20V_25C.lib set_reset_q/unmapped: $_DFFSR_PPP_ left unmapped, although sg13g2_sdfbbp_1 can hold a register of kind set and reset
- OPEN plover_ci_typ_1p20V_25C.lib latch_q/warning: Yosys warning: Latch inferred for signal `\map_check.\latch_q' from process `\map_check.$proc$map_check.v:44$8': $auto$proc_dlatch.cc:547:proc_dlatch$27
- OPEN plover_ci_typ_1p20V_25C.lib set_reset_q/warning: Yosys warning: Complex async reset for dff `\set_reset_q'.

Verdict: OPEN.
