Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --report build/reports/sta_plover_typ_1p20V_25C.csv --summary reports/sta_plover_typ_1p20V_25C.md` at source fingerprint 80dee105d5084d33, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | short | rise | dmp_ceff_elmore | 269.4 / 278.4 | -3.22 % | 107.3 / 113.7 | -5.65 % | 279.3 / 288.6 | -3.23 % | 108.7 / 114.4 | -4.97 % | reported |
| sg13g2_dfrbp_1 | short | fall | dmp_ceff_elmore | 241.0 / 245.9 | -1.99 % | 83.1 / 85.8 | -3.09 % | 250.8 / 256.1 | -2.07 % | 85.0 / 86.9 | -2.21 % | reported |
| sg13g2_dfrbp_1 | short | rise | ccs_ceff | 268.6 / 278.4 | -3.51 % | 114.7 / 113.7 | +0.83 % | 279.6 / 288.6 | -3.15 % | 117.2 / 114.4 | +2.39 % | pass |
| sg13g2_dfrbp_1 | short | fall | ccs_ceff | 240.2 / 245.9 | -2.31 % | 83.1 / 85.8 | -3.11 % | 250.8 / 256.1 | -2.07 % | 86.7 / 86.9 | -0.20 % | pass |
| sg13g2_dfrbp_1 | short | rise | prima | 269.1 / 278.4 | -3.35 % | 113.6 / 113.7 | -0.16 % | 279.3 / 288.6 | -3.25 % | 114.0 / 114.4 | -0.36 % | pass |
| sg13g2_dfrbp_1 | short | fall | prima | 239.8 / 245.9 | -2.47 % | 84.7 / 85.8 | -1.26 % | 250.0 / 256.1 | -2.39 % | 85.6 / 86.9 | -1.52 % | pass |
| sg13g2_dfrbp_1 | long | rise | dmp_ceff_elmore | 287.0 / 290.9 | -1.33 % | 217.2 / 245.7 | -11.61 % | 382.0 / 403.2 | -5.28 % | 285.5 / 309.4 | -7.73 % | reported |
| sg13g2_dfrbp_1 | long | fall | dmp_ceff_elmore | 241.7 / 241.0 | +0.31 % | 163.0 / 160.9 | +1.31 % | 339.3 / 349.0 | -2.78 % | 249.5 / 241.4 | +3.38 % | reported |
| sg13g2_dfrbp_1 | long | rise | ccs_ceff | 290.3 / 290.9 | -0.21 % | 219.8 / 245.7 | -10.52 % | 394.1 / 403.2 | -2.27 % | 334.3 / 309.4 | +8.04 % | pass |
| sg13g2_dfrbp_1 | long | fall | ccs_ceff | 254.6 / 241.0 | +5.63 % | 132.1 / 160.9 | -17.91 % | 340.2 / 349.0 | -2.51 % | 275.1 / 241.4 | +13.95 % | pass |
| sg13g2_dfrbp_1 | long | rise | prima | 282.2 / 290.9 | -2.99 % | 248.8 / 245.7 | +1.26 % | 394.2 / 403.2 | -2.26 % | 309.9 / 309.4 | +0.15 % | pass |
| sg13g2_dfrbp_1 | long | fall | prima | 234.2 / 241.0 | -2.83 % | 160.0 / 160.9 | -0.57 % | 342.8 / 349.0 | -1.78 % | 241.3 / 241.4 | -0.03 % | pass |
| sg13g2_dfrbp_1 | heavy | rise | dmp_ceff_elmore | 566.9 / 574.6 | -1.34 % | 685.2 / 766.9 | -10.65 % | 709.5 / 733.4 | -3.26 % | 735.5 / 792.7 | -7.22 % | reported |
| sg13g2_dfrbp_1 | heavy | fall | dmp_ceff_elmore | 448.5 / 453.5 | -1.10 % | 526.0 / 547.0 | -3.84 % | 591.6 / 611.0 | -3.18 % | 591.9 / 594.4 | -0.42 % | reported |
| sg13g2_dfrbp_1 | heavy | rise | ccs_ceff | 566.9 / 574.6 | -1.35 % | 705.6 / 766.9 | -7.99 % | 731.7 / 733.4 | -0.23 % | 791.5 / 792.7 | -0.15 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | ccs_ceff | 443.7 / 453.5 | -2.15 % | 501.0 / 547.0 | -8.42 % | 605.9 / 611.0 | -0.83 % | 613.1 / 594.4 | +3.15 % | pass |
| sg13g2_dfrbp_1 | heavy | rise | prima | 563.2 / 574.6 | -1.99 % | 774.6 / 766.9 | +1.00 % | 721.1 / 733.4 | -1.67 % | 792.9 / 792.7 | +0.02 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | prima | 446.3 / 453.5 | -1.59 % | 545.1 / 547.0 | -0.35 % | 603.3 / 611.0 | -1.27 % | 591.1 / 594.4 | -0.56 % | pass |
| sg13g2_dfrbp_2 | short | rise | dmp_ceff_elmore | 276.4 / 290.1 | -4.73 % | 59.0 / 65.2 | -9.49 % | 286.1 / 300.5 | -4.78 % | 61.9 / 67.4 | -8.15 % | reported |
| sg13g2_dfrbp_2 | short | fall | dmp_ceff_elmore | 243.9 / 252.1 | -3.24 % | 48.5 / 51.8 | -6.33 % | 253.6 / 262.4 | -3.35 % | 52.0 / 54.6 | -4.80 % | reported |
| sg13g2_dfrbp_2 | short | rise | ccs_ceff | 275.6 / 290.1 | -4.98 % | 61.7 / 65.2 | -5.36 % | 285.9 / 300.5 | -4.86 % | 67.6 / 67.4 | +0.36 % | pass |
| sg13g2_dfrbp_2 | short | fall | ccs_ceff | 242.7 / 252.1 | -3.73 % | 48.6 / 51.8 | -6.13 % | 252.6 / 262.4 | -3.73 % | 54.3 / 54.6 | -0.50 % | pass |
| sg13g2_dfrbp_2 | short | rise | prima | 276.3 / 290.1 | -4.76 % | 64.0 / 65.2 | -1.80 % | 286.5 / 300.5 | -4.65 % | 66.0 / 67.4 | -2.09 % | pass |
| sg13g2_dfrbp_2 | short | fall | prima | 242.5 / 252.1 | -3.80 % | 50.3 / 51.8 | -2.89 % | 252.6 / 262.4 | -3.73 % | 52.5 / 54.6 | -3.84 % | pass |
| sg13g2_dfrbp_2 | long | rise | dmp_ceff_elmore | 272.8 / 281.3 | -3.03 % | 88.5 / 109.9 | -19.52 % | 362.5 / 381.5 | -4.98 % | 204.7 / 213.5 | -4.14 % | reported |
| sg13g2_dfrbp_2 | long | fall | dmp_ceff_elmore | 238.1 / 243.2 | -2.09 % | 60.8 / 63.2 | -3.81 % | 326.0 / 332.7 | -2.00 % | 192.4 / 181.0 | +6.30 % | reported |
| sg13g2_dfrbp_2 | long | rise | ccs_ceff | 281.7 / 281.3 | +0.15 % | 86.1 / 109.9 | -21.70 % | 359.4 / 381.5 | -5.77 % | 254.6 / 213.5 | +19.24 % | pass |
| sg13g2_dfrbp_2 | long | fall | ccs_ceff | 248.3 / 243.2 | +2.11 % | 59.1 / 63.2 | -6.52 % | 313.6 / 332.7 | -5.76 % | 228.2 / 181.0 | +26.07 % | pass |
| sg13g2_dfrbp_2 | long | rise | prima | 269.3 / 281.3 | -4.28 % | 111.6 / 109.9 | +1.48 % | 369.5 / 381.5 | -3.13 % | 214.5 / 213.5 | +0.47 % | pass |
| sg13g2_dfrbp_2 | long | fall | prima | 234.8 / 243.2 | -3.47 % | 57.8 / 63.2 | -8.58 % | 323.4 / 332.7 | -2.80 % | 181.2 / 181.0 | +0.09 % | pass |
| sg13g2_dfrbp_2 | heavy | rise | dmp_ceff_elmore | 372.4 / 383.3 | -2.85 % | 330.9 / 373.2 | -11.33 % | 514.6 / 551.4 | -6.68 % | 432.0 / 467.5 | -7.58 % | reported |
| sg13g2_dfrbp_2 | heavy | fall | dmp_ceff_elmore | 302.3 / 304.6 | -0.75 % | 249.0 / 245.5 | +1.44 % | 448.3 / 466.2 | -3.84 % | 377.0 / 364.7 | +3.36 % | reported |
| sg13g2_dfrbp_2 | heavy | rise | ccs_ceff | 377.1 / 383.3 | -1.63 % | 340.6 / 373.2 | -8.74 % | 533.3 / 551.4 | -3.30 % | 505.3 / 467.5 | +8.09 % | pass |
| sg13g2_dfrbp_2 | heavy | fall | ccs_ceff | 320.9 / 304.6 | +5.35 % | 204.3 / 245.5 | -16.80 % | 450.2 / 466.2 | -3.43 % | 415.3 / 364.7 | +13.88 % | pass |
| sg13g2_dfrbp_2 | heavy | rise | prima | 365.7 / 383.3 | -4.61 % | 379.2 / 373.2 | +1.59 % | 533.4 / 551.4 | -3.28 % | 468.4 / 467.5 | +0.19 % | pass |
| sg13g2_dfrbp_2 | heavy | fall | prima | 292.1 / 304.6 | -4.11 % | 244.4 / 245.5 | -0.46 % | 454.5 / 466.2 | -2.50 % | 363.8 / 364.7 | -0.23 % | pass |
| sg13g2_dfrbpq_1 | short | rise | dmp_ceff_elmore | 243.8 / 243.2 | +0.26 % | 107.4 / 113.6 | -5.45 % | 253.7 / 253.4 | +0.10 % | 108.8 / 114.2 | -4.67 % | reported |
| sg13g2_dfrbpq_1 | short | fall | dmp_ceff_elmore | 227.0 / 226.8 | +0.10 % | 83.0 / 85.3 | -2.69 % | 236.8 / 237.0 | -0.07 % | 84.8 / 86.6 | -2.03 % | reported |
| sg13g2_dfrbpq_1 | short | rise | ccs_ceff | 242.7 / 243.2 | -0.20 % | 114.7 / 113.6 | +0.95 % | 253.6 / 253.4 | +0.09 % | 116.9 / 114.2 | +2.41 % | pass |
| sg13g2_dfrbpq_1 | short | fall | ccs_ceff | 226.2 / 226.8 | -0.28 % | 82.9 / 85.3 | -2.86 % | 236.7 / 237.0 | -0.12 % | 86.3 / 86.6 | -0.36 % | pass |
| sg13g2_dfrbpq_1 | short | rise | prima | 242.9 / 243.2 | -0.10 % | 113.1 / 113.6 | -0.39 % | 253.1 / 253.4 | -0.12 % | 113.6 / 114.2 | -0.49 % | pass |
| sg13g2_dfrbpq_1 | short | fall | prima | 225.6 / 226.8 | -0.54 % | 84.6 / 85.3 | -0.86 % | 235.7 / 237.0 | -0.54 % | 85.4 / 86.6 | -1.40 % | pass |
| sg13g2_dfrbpq_1 | long | rise | dmp_ceff_elmore | 261.4 / 255.5 | +2.33 % | 217.5 / 246.2 | -11.68 % | 356.5 / 367.9 | -3.10 % | 285.7 / 309.3 | -7.63 % | reported |
| sg13g2_dfrbpq_1 | long | fall | dmp_ceff_elmore | 227.6 / 221.4 | +2.78 % | 162.9 / 160.5 | +1.50 % | 325.4 / 329.8 | -1.35 % | 249.6 / 241.3 | +3.45 % | reported |
| sg13g2_dfrbpq_1 | long | rise | ccs_ceff | 264.5 / 255.5 | +3.51 % | 223.0 / 246.2 | -9.41 % | 368.9 / 367.9 | +0.26 % | 333.8 / 309.3 | +7.91 % | pass |
| sg13g2_dfrbpq_1 | long | fall | ccs_ceff | 240.7 / 221.4 | +8.72 % | 131.9 / 160.5 | -17.85 % | 326.3 / 329.8 | -1.05 % | 275.1 / 241.3 | +13.99 % | pass |
| sg13g2_dfrbpq_1 | long | rise | prima | 255.5 / 255.5 | +0.01 % | 250.8 / 246.2 | +1.87 % | 367.5 / 367.9 | -0.11 % | 310.6 / 309.3 | +0.42 % | pass |
| sg13g2_dfrbpq_1 | long | fall | prima | 219.6 / 221.4 | -0.82 % | 159.9 / 160.5 | -0.35 % | 328.3 / 329.8 | -0.45 % | 241.1 / 241.3 | -0.10 % | pass |
| sg13g2_dfrbpq_1 | heavy | rise | dmp_ceff_elmore | 542.1 / 539.3 | +0.50 % | 685.3 / 767.3 | -10.68 % | 684.6 / 698.1 | -1.94 % | 735.6 / 792.7 | -7.21 % | reported |
| sg13g2_dfrbpq_1 | heavy | fall | dmp_ceff_elmore | 434.4 / 434.5 | -0.02 % | 526.1 / 547.2 | -3.86 % | 577.5 / 591.9 | -2.44 % | 592.0 / 594.4 | -0.40 % | reported |
| sg13g2_dfrbpq_1 | heavy | rise | ccs_ceff | 541.5 / 539.3 | +0.40 % | 705.4 / 767.3 | -8.06 % | 706.4 / 698.1 | +1.19 % | 791.0 / 792.7 | -0.22 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | ccs_ceff | 429.9 / 434.5 | -1.07 % | 501.1 / 547.2 | -8.43 % | 592.2 / 591.9 | +0.06 % | 613.3 / 594.4 | +3.19 % | pass |
| sg13g2_dfrbpq_1 | heavy | rise | prima | 538.1 / 539.3 | -0.24 % | 774.7 / 767.3 | +0.97 % | 696.0 / 698.1 | -0.30 % | 792.6 / 792.7 | -0.01 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | prima | 432.6 / 434.5 | -0.43 % | 545.4 / 547.2 | -0.34 % | 589.6 / 591.9 | -0.40 % | 590.9 / 594.4 | -0.59 % | pass |
| sg13g2_sdfbbp_1 | short | rise | dmp_ceff_elmore | 370.4 / 380.3 | -2.59 % | 107.6 / 114.2 | -5.74 % | 380.3 / 390.5 | -2.62 % | 109.1 / 114.8 | -4.98 % | reported |
| sg13g2_sdfbbp_1 | short | fall | dmp_ceff_elmore | 315.4 / 321.1 | -1.76 % | 83.7 / 86.7 | -3.47 % | 325.3 / 331.3 | -1.83 % | 85.6 / 87.6 | -2.34 % | reported |
| sg13g2_sdfbbp_1 | short | rise | ccs_ceff | 369.4 / 380.3 | -2.85 % | 114.7 / 114.2 | +0.46 % | 380.4 / 390.5 | -2.58 % | 117.4 / 114.8 | +2.26 % | pass |
| sg13g2_sdfbbp_1 | short | fall | ccs_ceff | 314.4 / 321.1 | -2.10 % | 83.5 / 86.7 | -3.72 % | 324.9 / 331.3 | -1.94 % | 87.0 / 87.6 | -0.64 % | pass |
| sg13g2_sdfbbp_1 | short | rise | prima | 370.0 / 380.3 | -2.70 % | 113.7 / 114.2 | -0.44 % | 380.2 / 390.5 | -2.64 % | 114.2 / 114.8 | -0.51 % | pass |
| sg13g2_sdfbbp_1 | short | fall | prima | 314.0 / 321.1 | -2.22 % | 85.3 / 86.7 | -1.65 % | 324.1 / 331.3 | -2.17 % | 86.1 / 87.6 | -1.67 % | pass |
| sg13g2_sdfbbp_1 | long | rise | dmp_ceff_elmore | 388.2 / 392.7 | -1.16 % | 217.5 / 246.3 | -11.71 % | 483.0 / 505.2 | -4.40 % | 285.7 / 309.6 | -7.73 % | reported |
| sg13g2_sdfbbp_1 | long | fall | dmp_ceff_elmore | 316.7 / 316.2 | +0.16 % | 163.5 / 161.9 | +0.99 % | 414.0 / 424.3 | -2.43 % | 249.7 / 241.7 | +3.31 % | reported |
| sg13g2_sdfbbp_1 | long | rise | ccs_ceff | 391.1 / 392.7 | -0.41 % | 219.9 / 246.3 | -10.73 % | 494.9 / 505.2 | -2.05 % | 334.0 / 309.6 | +7.87 % | pass |
| sg13g2_sdfbbp_1 | long | fall | ccs_ceff | 328.9 / 316.2 | +4.01 % | 132.5 / 161.9 | -18.15 % | 414.4 / 424.3 | -2.34 % | 275.2 / 241.7 | +13.87 % | pass |
| sg13g2_sdfbbp_1 | long | rise | prima | 383.4 / 392.7 | -2.38 % | 249.0 / 246.3 | +1.10 % | 495.3 / 505.2 | -1.96 % | 310.0 / 309.6 | +0.14 % | pass |
| sg13g2_sdfbbp_1 | long | fall | prima | 308.9 / 316.2 | -2.31 % | 160.6 / 161.9 | -0.79 % | 417.2 / 424.3 | -1.68 % | 241.4 / 241.7 | -0.12 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | dmp_ceff_elmore | 667.9 / 676.5 | -1.27 % | 685.6 / 767.8 | -10.70 % | 810.4 / 835.3 | -2.97 % | 735.9 / 793.2 | -7.22 % | reported |
| sg13g2_sdfbbp_1 | heavy | fall | dmp_ceff_elmore | 522.3 / 528.9 | -1.25 % | 524.8 / 547.7 | -4.18 % | 665.6 / 686.3 | -3.02 % | 590.9 / 595.1 | -0.70 % | reported |
| sg13g2_sdfbbp_1 | heavy | rise | ccs_ceff | 667.7 / 676.5 | -1.30 % | 706.1 / 767.8 | -8.03 % | 832.9 / 835.3 | -0.28 % | 791.7 / 793.2 | -0.19 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | ccs_ceff | 518.1 / 528.9 | -2.05 % | 501.2 / 547.7 | -8.50 % | 680.1 / 686.3 | -0.90 % | 613.4 / 595.1 | +3.07 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | prima | 664.1 / 676.5 | -1.83 % | 774.5 / 767.8 | +0.88 % | 822.0 / 835.3 | -1.58 % | 793.1 / 793.2 | -0.01 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | prima | 520.7 / 528.9 | -1.56 % | 545.2 / 547.7 | -0.46 % | 677.6 / 686.3 | -1.26 % | 591.4 / 595.1 | -0.62 % | pass |

24 of 72 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: -5.77 % (sg13g2_dfrbp_2, long, rise, ccs_ceff).
