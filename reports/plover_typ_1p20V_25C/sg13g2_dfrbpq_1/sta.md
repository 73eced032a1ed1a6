Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbpq_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/sta.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbpq_1/sta.md` at source fingerprint f55ee2c843d6aa9a, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | short | rise | dmp_ceff_elmore | 243.8 / 243.2 | +0.26 % | 107.3 / 113.6 | -5.55 % | 253.7 / 253.4 | +0.10 % | 108.7 / 114.2 | -4.77 % | reported |
| sg13g2_dfrbpq_1 | short | fall | dmp_ceff_elmore | 226.9 / 226.8 | +0.05 % | 82.8 / 85.3 | -2.88 % | 236.7 / 237.0 | -0.11 % | 84.7 / 86.6 | -2.22 % | reported |
| sg13g2_dfrbpq_1 | short | rise | ccs_ceff | 242.9 / 243.2 | -0.13 % | 114.7 / 113.6 | +1.02 % | 253.8 / 253.4 | +0.15 % | 117.1 / 114.2 | +2.62 % | pass |
| sg13g2_dfrbpq_1 | short | fall | ccs_ceff | 226.2 / 226.8 | -0.27 % | 83.0 / 85.3 | -2.73 % | 236.7 / 237.0 | -0.11 % | 86.5 / 86.6 | -0.14 % | pass |
| sg13g2_dfrbpq_1 | short | rise | prima | 243.1 / 243.2 | -0.03 % | 113.4 / 113.6 | -0.20 % | 253.3 / 253.4 | -0.06 % | 113.8 / 114.2 | -0.30 % | pass |
| sg13g2_dfrbpq_1 | short | fall | prima | 225.6 / 226.8 | -0.53 % | 84.7 / 85.3 | -0.74 % | 235.7 / 237.0 | -0.53 % | 85.5 / 86.6 | -1.25 % | pass |
| sg13g2_dfrbpq_1 | long | rise | dmp_ceff_elmore | 261.4 / 255.5 | +2.31 % | 217.3 / 246.2 | -11.73 % | 356.5 / 367.9 | -3.11 % | 285.7 / 309.3 | -7.65 % | reported |
| sg13g2_dfrbpq_1 | long | fall | dmp_ceff_elmore | 227.1 / 221.4 | +2.59 % | 162.9 / 160.5 | +1.48 % | 325.0 / 329.8 | -1.45 % | 249.6 / 241.3 | +3.46 % | reported |
| sg13g2_dfrbpq_1 | long | rise | ccs_ceff | 264.6 / 255.5 | +3.57 % | 216.9 / 246.2 | -11.90 % | 368.3 / 367.9 | +0.09 % | 333.7 / 309.3 | +7.88 % | pass |
| sg13g2_dfrbpq_1 | long | fall | ccs_ceff | 240.6 / 221.4 | +8.69 % | 131.4 / 160.5 | -18.12 % | 326.2 / 329.8 | -1.08 % | 274.7 / 241.3 | +13.85 % | pass |
| sg13g2_dfrbpq_1 | long | rise | prima | 255.7 / 255.5 | +0.07 % | 248.4 / 246.2 | +0.90 % | 367.6 / 367.9 | -0.08 % | 309.6 / 309.3 | +0.08 % | pass |
| sg13g2_dfrbpq_1 | long | fall | prima | 219.7 / 221.4 | -0.77 % | 159.1 / 160.5 | -0.87 % | 328.2 / 329.8 | -0.49 % | 240.3 / 241.3 | -0.42 % | pass |
| sg13g2_dfrbpq_1 | heavy | rise | dmp_ceff_elmore | 542.1 / 539.3 | +0.50 % | 685.3 / 767.3 | -10.68 % | 684.6 / 698.1 | -1.94 % | 735.6 / 792.7 | -7.21 % | reported |
| sg13g2_dfrbpq_1 | heavy | fall | dmp_ceff_elmore | 434.3 / 434.5 | -0.05 % | 526.0 / 547.2 | -3.87 % | 577.4 / 591.9 | -2.45 % | 592.0 / 594.4 | -0.41 % | reported |
| sg13g2_dfrbpq_1 | heavy | rise | ccs_ceff | 541.8 / 539.3 | +0.45 % | 702.1 / 767.3 | -8.49 % | 706.6 / 698.1 | +1.22 % | 789.8 / 792.7 | -0.37 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | ccs_ceff | 429.6 / 434.5 | -1.13 % | 499.0 / 547.2 | -8.81 % | 592.3 / 591.9 | +0.07 % | 611.8 / 594.4 | +2.93 % | pass |
| sg13g2_dfrbpq_1 | heavy | rise | prima | 538.2 / 539.3 | -0.21 % | 773.7 / 767.3 | +0.83 % | 696.1 / 698.1 | -0.28 % | 791.8 / 792.7 | -0.12 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | prima | 431.5 / 434.5 | -0.68 % | 543.6 / 547.2 | -0.66 % | 588.5 / 591.9 | -0.57 % | 588.1 / 594.4 | -1.06 % | pass |

6 of 18 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: +1.22 % (sg13g2_dfrbpq_1, heavy, rise, ccs_ceff).
