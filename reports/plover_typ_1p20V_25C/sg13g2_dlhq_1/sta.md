Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dlhq_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/sta.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dlhq_1/sta.md` at source fingerprint 6d554e868a4c421f, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | short | rise | dmp_ceff_elmore | 262.4 / 262.0 | +0.15 % | 107.1 / 113.3 | -5.47 % | 272.3 / 272.3 | +0.00 % | 108.5 / 113.9 | -4.68 % | reported |
| sg13g2_dlhq_1 | short | fall | dmp_ceff_elmore | 229.7 / 229.5 | +0.09 % | 83.1 / 85.5 | -2.81 % | 239.5 / 239.7 | -0.09 % | 84.9 / 86.5 | -1.84 % | reported |
| sg13g2_dlhq_1 | short | rise | ccs_ceff | 261.5 / 262.0 | -0.22 % | 107.1 / 113.3 | -5.47 % | 271.3 / 272.3 | -0.35 % | 108.5 / 113.9 | -4.68 % | pass |
| sg13g2_dlhq_1 | short | fall | ccs_ceff | 228.9 / 229.5 | -0.28 % | 83.1 / 85.5 | -2.81 % | 238.7 / 239.7 | -0.44 % | 84.9 / 86.5 | -1.84 % | pass |
| sg13g2_dlhq_1 | short | rise | prima | 261.7 / 262.0 | -0.15 % | 107.1 / 113.3 | -5.47 % | 271.5 / 272.3 | -0.29 % | 108.5 / 113.9 | -4.68 % | pass |
| sg13g2_dlhq_1 | short | fall | prima | 228.2 / 229.5 | -0.56 % | 83.1 / 85.5 | -2.81 % | 238.0 / 239.7 | -0.71 % | 84.9 / 86.5 | -1.84 % | pass |
| sg13g2_dlhq_1 | long | rise | dmp_ceff_elmore | 279.9 / 274.1 | +2.13 % | 217.3 / 245.9 | -11.65 % | 375.1 / 386.8 | -3.03 % | 285.7 / 309.3 | -7.63 % | reported |
| sg13g2_dlhq_1 | long | fall | dmp_ceff_elmore | 230.2 / 224.0 | +2.76 % | 163.1 / 161.0 | +1.29 % | 328.0 / 332.5 | -1.34 % | 249.7 / 241.3 | +3.47 % | reported |
| sg13g2_dlhq_1 | long | rise | ccs_ceff | 283.3 / 274.1 | +3.35 % | 217.3 / 245.9 | -11.65 % | 378.4 / 386.8 | -2.16 % | 285.7 / 309.3 | -7.63 % | pass |
| sg13g2_dlhq_1 | long | fall | ccs_ceff | 243.4 / 224.0 | +8.67 % | 163.1 / 161.0 | +1.29 % | 341.2 / 332.5 | +2.63 % | 249.7 / 241.3 | +3.47 % | pass |
| sg13g2_dlhq_1 | long | rise | prima | 274.3 / 274.1 | +0.08 % | 217.3 / 245.9 | -11.65 % | 369.5 / 386.8 | -4.48 % | 285.7 / 309.3 | -7.63 % | pass |
| sg13g2_dlhq_1 | long | fall | prima | 222.3 / 224.0 | -0.75 % | 163.1 / 161.0 | +1.29 % | 320.1 / 332.5 | -3.71 % | 249.7 / 241.3 | +3.47 % | pass |
| sg13g2_dlhq_1 | heavy | rise | dmp_ceff_elmore | 560.7 / 558.3 | +0.43 % | 685.2 / 767.6 | -10.74 % | 703.2 / 717.1 | -1.93 % | 735.5 / 792.7 | -7.23 % | reported |
| sg13g2_dlhq_1 | heavy | fall | dmp_ceff_elmore | 437.1 / 437.1 | +0.00 % | 525.4 / 547.0 | -3.95 % | 580.3 / 594.6 | -2.40 % | 591.4 / 594.5 | -0.52 % | reported |
| sg13g2_dlhq_1 | heavy | rise | ccs_ceff | 559.8 / 558.3 | +0.28 % | 685.2 / 767.6 | -10.74 % | 702.3 / 717.1 | -2.05 % | 735.5 / 792.7 | -7.23 % | pass |
| sg13g2_dlhq_1 | heavy | fall | ccs_ceff | 432.6 / 437.1 | -1.02 % | 525.4 / 547.0 | -3.95 % | 575.8 / 594.6 | -3.15 % | 591.4 / 594.5 | -0.52 % | pass |
| sg13g2_dlhq_1 | heavy | rise | prima | 556.6 / 558.3 | -0.30 % | 685.2 / 767.6 | -10.74 % | 699.1 / 717.1 | -2.50 % | 735.5 / 792.7 | -7.23 % | pass |
| sg13g2_dlhq_1 | heavy | fall | prima | 435.4 / 437.1 | -0.39 % | 525.4 / 547.0 | -3.95 % | 578.6 / 594.6 | -2.69 % | 591.4 / 594.5 | -0.52 % | pass |

6 of 18 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: -4.48 % (sg13g2_dlhq_1, long, rise, prima).
