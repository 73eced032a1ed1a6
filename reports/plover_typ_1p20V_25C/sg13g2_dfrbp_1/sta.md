Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/sta.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_1/sta.md` at source fingerprint cd1447ed23e1fab0, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | short | rise | dmp_ceff_elmore | 269.4 / 278.4 | -3.22 % | 107.2 / 113.7 | -5.74 % | 279.3 / 288.6 | -3.24 % | 108.6 / 114.4 | -5.06 % | reported |
| sg13g2_dfrbp_1 | short | fall | dmp_ceff_elmore | 241.0 / 245.9 | -2.01 % | 83.0 / 85.8 | -3.29 % | 250.8 / 256.1 | -2.08 % | 84.8 / 86.9 | -2.40 % | reported |
| sg13g2_dfrbp_1 | short | rise | ccs_ceff | 268.7 / 278.4 | -3.47 % | 115.1 / 113.7 | +1.18 % | 279.7 / 288.6 | -3.10 % | 117.5 / 114.4 | +2.70 % | pass |
| sg13g2_dfrbp_1 | short | fall | ccs_ceff | 240.3 / 245.9 | -2.30 % | 83.1 / 85.8 | -3.14 % | 250.8 / 256.1 | -2.07 % | 86.6 / 86.9 | -0.35 % | pass |
| sg13g2_dfrbp_1 | short | rise | prima | 269.3 / 278.4 | -3.26 % | 113.6 / 113.7 | -0.09 % | 279.5 / 288.6 | -3.17 % | 114.1 / 114.4 | -0.28 % | pass |
| sg13g2_dfrbp_1 | short | fall | prima | 239.9 / 245.9 | -2.46 % | 84.8 / 85.8 | -1.12 % | 250.0 / 256.1 | -2.38 % | 85.7 / 86.9 | -1.41 % | pass |
| sg13g2_dfrbp_1 | long | rise | dmp_ceff_elmore | 287.0 / 290.9 | -1.35 % | 217.1 / 245.7 | -11.65 % | 381.9 / 403.2 | -5.28 % | 285.4 / 309.4 | -7.75 % | reported |
| sg13g2_dfrbp_1 | long | fall | dmp_ceff_elmore | 241.5 / 241.0 | +0.23 % | 162.8 / 160.9 | +1.21 % | 339.2 / 349.0 | -2.80 % | 249.5 / 241.4 | +3.36 % | reported |
| sg13g2_dfrbp_1 | long | rise | ccs_ceff | 290.4 / 290.9 | -0.18 % | 216.7 / 245.7 | -11.80 % | 393.8 / 403.2 | -2.34 % | 334.0 / 309.4 | +7.94 % | pass |
| sg13g2_dfrbp_1 | long | fall | ccs_ceff | 254.6 / 241.0 | +5.63 % | 131.8 / 160.9 | -18.11 % | 340.2 / 349.0 | -2.53 % | 275.0 / 241.4 | +13.93 % | pass |
| sg13g2_dfrbp_1 | long | rise | prima | 282.4 / 290.9 | -2.92 % | 248.1 / 245.7 | +0.96 % | 394.3 / 403.2 | -2.22 % | 309.5 / 309.4 | +0.03 % | pass |
| sg13g2_dfrbp_1 | long | fall | prima | 234.2 / 241.0 | -2.82 % | 159.7 / 160.9 | -0.76 % | 342.6 / 349.0 | -1.82 % | 240.7 / 241.4 | -0.29 % | pass |
| sg13g2_dfrbp_1 | heavy | rise | dmp_ceff_elmore | 567.0 / 574.6 | -1.33 % | 685.3 / 766.9 | -10.65 % | 709.5 / 733.4 | -3.26 % | 735.5 / 792.7 | -7.22 % | reported |
| sg13g2_dfrbp_1 | heavy | fall | dmp_ceff_elmore | 448.4 / 453.5 | -1.12 % | 526.0 / 547.0 | -3.84 % | 591.5 / 611.0 | -3.19 % | 591.9 / 594.4 | -0.42 % | reported |
| sg13g2_dfrbp_1 | heavy | rise | ccs_ceff | 566.8 / 574.6 | -1.37 % | 701.2 / 766.9 | -8.56 % | 731.7 / 733.4 | -0.23 % | 788.9 / 792.7 | -0.48 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | ccs_ceff | 443.6 / 453.5 | -2.19 % | 503.2 / 547.0 | -8.01 % | 605.8 / 611.0 | -0.85 % | 613.5 / 594.4 | +3.21 % | pass |
| sg13g2_dfrbp_1 | heavy | rise | prima | 562.9 / 574.6 | -2.04 % | 771.7 / 766.9 | +0.63 % | 720.8 / 733.4 | -1.72 % | 790.5 / 792.7 | -0.28 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | prima | 446.3 / 453.5 | -1.59 % | 544.8 / 547.0 | -0.40 % | 603.2 / 611.0 | -1.28 % | 591.0 / 594.4 | -0.58 % | pass |

6 of 18 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: -3.17 % (sg13g2_dfrbp_1, short, rise, prima).
