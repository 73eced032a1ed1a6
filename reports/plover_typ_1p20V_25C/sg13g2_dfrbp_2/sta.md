Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_2 --report build/reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/sta.csv --summary reports/plover_typ_1p20V_25C/sg13g2_dfrbp_2/sta.md` at source fingerprint 91c615e306a861e7, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | short | rise | dmp_ceff_elmore | 276.4 / 290.1 | -4.71 % | 58.9 / 65.2 | -9.57 % | 286.2 / 300.5 | -4.77 % | 61.8 / 67.4 | -8.22 % | reported |
| sg13g2_dfrbp_2 | short | fall | dmp_ceff_elmore | 243.8 / 252.1 | -3.27 % | 48.6 / 51.8 | -6.20 % | 253.5 / 262.4 | -3.38 % | 52.0 / 54.6 | -4.68 % | reported |
| sg13g2_dfrbp_2 | short | rise | ccs_ceff | 275.8 / 290.1 | -4.93 % | 61.9 / 65.2 | -4.94 % | 286.1 / 300.5 | -4.79 % | 68.0 / 67.4 | +0.87 % | pass |
| sg13g2_dfrbp_2 | short | fall | ccs_ceff | 242.7 / 252.1 | -3.73 % | 49.3 / 51.8 | -4.84 % | 252.6 / 262.4 | -3.72 % | 54.8 / 54.6 | +0.32 % | pass |
| sg13g2_dfrbp_2 | short | rise | prima | 276.4 / 290.1 | -4.74 % | 64.4 / 65.2 | -1.25 % | 286.6 / 300.5 | -4.63 % | 66.3 / 67.4 | -1.59 % | pass |
| sg13g2_dfrbp_2 | short | fall | prima | 242.5 / 252.1 | -3.82 % | 50.6 / 51.8 | -2.24 % | 252.6 / 262.4 | -3.75 % | 52.8 / 54.6 | -3.23 % | pass |
| sg13g2_dfrbp_2 | long | rise | dmp_ceff_elmore | 272.8 / 281.3 | -3.02 % | 88.4 / 109.9 | -19.60 % | 362.5 / 381.5 | -4.97 % | 204.6 / 213.5 | -4.16 % | reported |
| sg13g2_dfrbp_2 | long | fall | dmp_ceff_elmore | 238.0 / 243.2 | -2.12 % | 60.9 / 63.2 | -3.62 % | 326.0 / 332.7 | -2.02 % | 192.5 / 181.0 | +6.34 % | reported |
| sg13g2_dfrbp_2 | long | rise | ccs_ceff | 281.9 / 281.3 | +0.22 % | 86.2 / 109.9 | -21.58 % | 359.7 / 381.5 | -5.70 % | 254.8 / 213.5 | +19.35 % | pass |
| sg13g2_dfrbp_2 | long | fall | ccs_ceff | 248.4 / 243.2 | +2.14 % | 59.6 / 63.2 | -5.75 % | 313.7 / 332.7 | -5.72 % | 228.3 / 181.0 | +26.15 % | pass |
| sg13g2_dfrbp_2 | long | rise | prima | 269.5 / 281.3 | -4.21 % | 110.9 / 109.9 | +0.85 % | 369.6 / 381.5 | -3.11 % | 214.4 / 213.5 | +0.43 % | pass |
| sg13g2_dfrbp_2 | long | fall | prima | 234.7 / 243.2 | -3.49 % | 58.2 / 63.2 | -7.87 % | 323.5 / 332.7 | -2.78 % | 181.5 / 181.0 | +0.25 % | pass |
| sg13g2_dfrbp_2 | heavy | rise | dmp_ceff_elmore | 372.4 / 383.3 | -2.85 % | 330.9 / 373.2 | -11.35 % | 514.6 / 551.4 | -6.68 % | 432.0 / 467.5 | -7.59 % | reported |
| sg13g2_dfrbp_2 | heavy | fall | dmp_ceff_elmore | 302.2 / 304.6 | -0.80 % | 248.8 / 245.5 | +1.36 % | 448.2 / 466.2 | -3.86 % | 376.9 / 364.7 | +3.34 % | reported |
| sg13g2_dfrbp_2 | heavy | rise | ccs_ceff | 377.2 / 383.3 | -1.60 % | 334.6 / 373.2 | -10.35 % | 532.8 / 551.4 | -3.38 % | 504.1 / 467.5 | +7.83 % | pass |
| sg13g2_dfrbp_2 | heavy | fall | ccs_ceff | 320.9 / 304.6 | +5.35 % | 203.8 / 245.5 | -16.97 % | 450.1 / 466.2 | -3.45 % | 415.2 / 364.7 | +13.84 % | pass |
| sg13g2_dfrbp_2 | heavy | rise | prima | 365.6 / 383.3 | -4.63 % | 376.3 / 373.2 | +0.83 % | 533.3 / 551.4 | -3.29 % | 467.2 / 467.5 | -0.07 % | pass |
| sg13g2_dfrbp_2 | heavy | fall | prima | 292.1 / 304.6 | -4.10 % | 244.4 / 245.5 | -0.46 % | 454.6 / 466.2 | -2.49 % | 363.9 / 364.7 | -0.21 % | pass |

6 of 18 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: -5.72 % (sg13g2_dfrbp_2, long, fall, ccs_ceff).
