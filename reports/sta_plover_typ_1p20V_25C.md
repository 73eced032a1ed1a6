Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --report build/reports/sta_plover_typ_1p20V_25C.csv --summary reports/sta_plover_typ_1p20V_25C.md` at source fingerprint fcc1d1830f64d076, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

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
| sg13g2_sdfbbp_1 | short | rise | dmp_ceff_elmore | 370.2 / 380.3 | -2.64 % | 107.5 / 114.2 | -5.83 % | 380.1 / 390.5 | -2.66 % | 109.0 / 114.8 | -5.06 % | reported |
| sg13g2_sdfbbp_1 | short | fall | dmp_ceff_elmore | 315.3 / 321.1 | -1.80 % | 83.6 / 86.7 | -3.56 % | 325.1 / 331.3 | -1.86 % | 85.5 / 87.6 | -2.43 % | reported |
| sg13g2_sdfbbp_1 | short | rise | ccs_ceff | 369.5 / 380.3 | -2.84 % | 115.2 / 114.2 | +0.90 % | 380.5 / 390.5 | -2.57 % | 117.8 / 114.8 | +2.60 % | pass |
| sg13g2_sdfbbp_1 | short | fall | ccs_ceff | 314.5 / 321.1 | -2.07 % | 84.0 / 86.7 | -3.14 % | 325.0 / 331.3 | -1.90 % | 87.5 / 87.6 | -0.16 % | pass |
| sg13g2_sdfbbp_1 | short | rise | prima | 370.0 / 380.3 | -2.69 % | 114.0 / 114.2 | -0.21 % | 380.2 / 390.5 | -2.64 % | 114.5 / 114.8 | -0.29 % | pass |
| sg13g2_sdfbbp_1 | short | fall | prima | 314.2 / 321.1 | -2.15 % | 85.5 / 86.7 | -1.37 % | 324.3 / 331.3 | -2.10 % | 86.4 / 87.6 | -1.38 % | pass |
| sg13g2_sdfbbp_1 | long | rise | dmp_ceff_elmore | 388.0 / 392.7 | -1.22 % | 217.5 / 246.3 | -11.70 % | 482.8 / 505.2 | -4.44 % | 285.7 / 309.6 | -7.72 % | reported |
| sg13g2_sdfbbp_1 | long | fall | dmp_ceff_elmore | 316.4 / 316.2 | +0.06 % | 163.7 / 161.9 | +1.09 % | 413.7 / 424.3 | -2.50 % | 249.8 / 241.7 | +3.35 % | reported |
| sg13g2_sdfbbp_1 | long | rise | ccs_ceff | 391.3 / 392.7 | -0.37 % | 222.6 / 246.3 | -9.61 % | 495.5 / 505.2 | -1.93 % | 334.5 / 309.6 | +8.05 % | pass |
| sg13g2_sdfbbp_1 | long | fall | ccs_ceff | 328.9 / 316.2 | +4.01 % | 133.3 / 161.9 | -17.67 % | 414.7 / 424.3 | -2.27 % | 275.6 / 241.7 | +14.01 % | pass |
| sg13g2_sdfbbp_1 | long | rise | prima | 383.3 / 392.7 | -2.41 % | 250.3 / 246.3 | +1.60 % | 495.2 / 505.2 | -1.98 % | 310.6 / 309.6 | +0.32 % | pass |
| sg13g2_sdfbbp_1 | long | fall | prima | 309.1 / 316.2 | -2.25 % | 160.5 / 161.9 | -0.89 % | 417.3 / 424.3 | -1.65 % | 240.6 / 241.7 | -0.47 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | dmp_ceff_elmore | 667.7 / 676.5 | -1.30 % | 685.6 / 767.8 | -10.70 % | 810.2 / 835.3 | -2.99 % | 735.9 / 793.2 | -7.22 % | reported |
| sg13g2_sdfbbp_1 | heavy | fall | dmp_ceff_elmore | 522.2 / 528.9 | -1.27 % | 524.8 / 547.7 | -4.19 % | 665.5 / 686.3 | -3.03 % | 590.9 / 595.1 | -0.71 % | reported |
| sg13g2_sdfbbp_1 | heavy | rise | ccs_ceff | 668.1 / 676.5 | -1.24 % | 705.4 / 767.8 | -8.12 % | 832.8 / 835.3 | -0.30 % | 791.2 / 793.2 | -0.24 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | ccs_ceff | 517.7 / 528.9 | -2.11 % | 500.6 / 547.7 | -8.60 % | 679.5 / 686.3 | -1.00 % | 611.8 / 595.1 | +2.81 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | prima | 664.2 / 676.5 | -1.82 % | 774.3 / 767.8 | +0.85 % | 822.1 / 835.3 | -1.58 % | 792.8 / 793.2 | -0.04 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | prima | 520.4 / 528.9 | -1.61 % | 544.1 / 547.7 | -0.67 % | 677.3 / 686.3 | -1.31 % | 589.1 / 595.1 | -1.00 % | pass |

24 of 72 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: -5.72 % (sg13g2_dfrbp_2, long, fall, ccs_ceff).
