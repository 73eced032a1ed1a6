Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --report build/reports/sta_plover_typ_1p20V_25C.csv --summary reports/sta_plover_typ_1p20V_25C.md` at source fingerprint 3bc6068ca904fcc1, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | short | rise | dmp_ceff_elmore | 269.4 / 278.4 | -3.24 % | 107.3 / 113.7 | -5.68 % | 279.3 / 288.6 | -3.25 % | 108.7 / 114.4 | -5.00 % | reported |
| sg13g2_dfrbp_1 | short | fall | dmp_ceff_elmore | 241.0 / 245.9 | -2.00 % | 83.0 / 85.8 | -3.21 % | 250.8 / 256.1 | -2.07 % | 84.9 / 86.9 | -2.32 % | reported |
| sg13g2_dfrbp_1 | short | rise | ccs_ceff | 268.6 / 278.4 | -3.54 % | 114.7 / 113.7 | +0.87 % | 279.5 / 288.6 | -3.18 % | 116.6 / 114.4 | +1.87 % | pass |
| sg13g2_dfrbp_1 | short | fall | ccs_ceff | 240.2 / 245.9 | -2.33 % | 82.9 / 85.8 | -3.40 % | 250.7 / 256.1 | -2.11 % | 86.3 / 86.9 | -0.67 % | pass |
| sg13g2_dfrbp_1 | short | rise | prima | 269.0 / 278.4 | -3.37 % | 113.5 / 113.7 | -0.16 % | 279.2 / 288.6 | -3.27 % | 114.0 / 114.4 | -0.36 % | pass |
| sg13g2_dfrbp_1 | short | fall | prima | 239.8 / 245.9 | -2.48 % | 84.7 / 85.8 | -1.28 % | 249.9 / 256.1 | -2.41 % | 85.5 / 86.9 | -1.55 % | pass |
| sg13g2_dfrbp_1 | long | rise | dmp_ceff_elmore | 287.0 / 290.9 | -1.36 % | 217.1 / 245.7 | -11.65 % | 381.9 / 403.2 | -5.29 % | 285.4 / 309.4 | -7.75 % | reported |
| sg13g2_dfrbp_1 | long | fall | dmp_ceff_elmore | 241.6 / 241.0 | +0.27 % | 163.1 / 160.9 | +1.37 % | 339.3 / 349.0 | -2.78 % | 249.6 / 241.4 | +3.42 % | reported |
| sg13g2_dfrbp_1 | long | rise | ccs_ceff | 290.2 / 290.9 | -0.23 % | 218.3 / 245.7 | -11.16 % | 393.1 / 403.2 | -2.52 % | 333.0 / 309.4 | +7.62 % | pass |
| sg13g2_dfrbp_1 | long | fall | ccs_ceff | 254.7 / 241.0 | +5.67 % | 131.8 / 160.9 | -18.10 % | 340.0 / 349.0 | -2.57 % | 269.2 / 241.4 | +11.51 % | pass |
| sg13g2_dfrbp_1 | long | rise | prima | 282.1 / 290.9 | -3.02 % | 249.2 / 245.7 | +1.42 % | 394.1 / 403.2 | -2.26 % | 310.2 / 309.4 | +0.24 % | pass |
| sg13g2_dfrbp_1 | long | fall | prima | 234.3 / 241.0 | -2.80 % | 160.0 / 160.9 | -0.56 % | 342.8 / 349.0 | -1.79 % | 241.3 / 241.4 | -0.03 % | pass |
| sg13g2_dfrbp_1 | heavy | rise | dmp_ceff_elmore | 566.9 / 574.6 | -1.35 % | 685.3 / 766.9 | -10.64 % | 709.4 / 733.4 | -3.27 % | 735.6 / 792.7 | -7.21 % | reported |
| sg13g2_dfrbp_1 | heavy | fall | dmp_ceff_elmore | 448.5 / 453.5 | -1.11 % | 526.0 / 547.0 | -3.84 % | 591.6 / 611.0 | -3.18 % | 591.9 / 594.4 | -0.41 % | reported |
| sg13g2_dfrbp_1 | heavy | rise | ccs_ceff | 566.8 / 574.6 | -1.36 % | 705.5 / 766.9 | -8.01 % | 731.6 / 733.4 | -0.24 % | 791.2 / 792.7 | -0.19 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | ccs_ceff | 443.7 / 453.5 | -2.16 % | 500.9 / 547.0 | -8.43 % | 605.9 / 611.0 | -0.84 % | 612.4 / 594.4 | +3.02 % | pass |
| sg13g2_dfrbp_1 | heavy | rise | prima | 563.1 / 574.6 | -2.00 % | 774.6 / 766.9 | +1.00 % | 721.1 / 733.4 | -1.68 % | 793.0 / 792.7 | +0.03 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | prima | 446.2 / 453.5 | -1.61 % | 545.0 / 547.0 | -0.36 % | 603.2 / 611.0 | -1.28 % | 591.0 / 594.4 | -0.57 % | pass |
| sg13g2_dfrbp_2 | short | rise | dmp_ceff_elmore | 276.3 / 290.1 | -4.75 % | 59.0 / 65.2 | -9.50 % | 286.1 / 300.5 | -4.81 % | 61.9 / 67.4 | -8.16 % | reported |
| sg13g2_dfrbp_2 | short | fall | dmp_ceff_elmore | 243.9 / 252.1 | -3.27 % | 48.6 / 51.8 | -6.22 % | 253.6 / 262.4 | -3.37 % | 52.0 / 54.6 | -4.68 % | reported |
| sg13g2_dfrbp_2 | short | rise | ccs_ceff | 275.6 / 290.1 | -5.01 % | 61.9 / 65.2 | -5.05 % | 285.9 / 300.5 | -4.86 % | 67.3 / 67.4 | -0.12 % | pass |
| sg13g2_dfrbp_2 | short | fall | ccs_ceff | 242.7 / 252.1 | -3.75 % | 48.8 / 51.8 | -5.83 % | 252.6 / 262.4 | -3.75 % | 54.4 / 54.6 | -0.43 % | pass |
| sg13g2_dfrbp_2 | short | rise | prima | 276.1 / 290.1 | -4.81 % | 64.0 / 65.2 | -1.78 % | 286.4 / 300.5 | -4.70 % | 66.0 / 67.4 | -2.04 % | pass |
| sg13g2_dfrbp_2 | short | fall | prima | 242.5 / 252.1 | -3.82 % | 50.3 / 51.8 | -2.93 % | 252.6 / 262.4 | -3.75 % | 52.5 / 54.6 | -3.91 % | pass |
| sg13g2_dfrbp_2 | long | rise | dmp_ceff_elmore | 272.7 / 281.3 | -3.06 % | 88.5 / 109.9 | -19.49 % | 362.4 / 381.5 | -5.00 % | 204.7 / 213.5 | -4.13 % | reported |
| sg13g2_dfrbp_2 | long | fall | dmp_ceff_elmore | 238.1 / 243.2 | -2.11 % | 61.1 / 63.2 | -3.25 % | 326.0 / 332.7 | -2.00 % | 192.6 / 181.0 | +6.40 % | reported |
| sg13g2_dfrbp_2 | long | rise | ccs_ceff | 281.7 / 281.3 | +0.12 % | 86.1 / 109.9 | -21.71 % | 359.2 / 381.5 | -5.85 % | 255.8 / 213.5 | +19.80 % | pass |
| sg13g2_dfrbp_2 | long | fall | ccs_ceff | 248.3 / 243.2 | +2.08 % | 59.1 / 63.2 | -6.54 % | 315.0 / 332.7 | -5.33 % | 225.7 / 181.0 | +24.70 % | pass |
| sg13g2_dfrbp_2 | long | rise | prima | 269.2 / 281.3 | -4.31 % | 111.6 / 109.9 | +1.48 % | 369.4 / 381.5 | -3.15 % | 214.5 / 213.5 | +0.47 % | pass |
| sg13g2_dfrbp_2 | long | fall | prima | 234.7 / 243.2 | -3.49 % | 57.8 / 63.2 | -8.59 % | 323.4 / 332.7 | -2.80 % | 181.2 / 181.0 | +0.11 % | pass |
| sg13g2_dfrbp_2 | heavy | rise | dmp_ceff_elmore | 372.4 / 383.3 | -2.86 % | 331.0 / 373.2 | -11.31 % | 514.6 / 551.4 | -6.69 % | 432.1 / 467.5 | -7.57 % | reported |
| sg13g2_dfrbp_2 | heavy | fall | dmp_ceff_elmore | 302.3 / 304.6 | -0.75 % | 249.2 / 245.5 | +1.52 % | 448.3 / 466.2 | -3.84 % | 377.1 / 364.7 | +3.40 % | reported |
| sg13g2_dfrbp_2 | heavy | rise | ccs_ceff | 377.0 / 383.3 | -1.65 % | 340.6 / 373.2 | -8.74 % | 533.1 / 551.4 | -3.33 % | 504.3 / 467.5 | +7.87 % | pass |
| sg13g2_dfrbp_2 | heavy | fall | ccs_ceff | 320.9 / 304.6 | +5.34 % | 204.5 / 245.5 | -16.70 % | 450.2 / 466.2 | -3.44 % | 413.4 / 364.7 | +13.36 % | pass |
| sg13g2_dfrbp_2 | heavy | rise | prima | 365.6 / 383.3 | -4.63 % | 379.2 / 373.2 | +1.59 % | 533.3 / 551.4 | -3.29 % | 468.4 / 467.5 | +0.19 % | pass |
| sg13g2_dfrbp_2 | heavy | fall | prima | 292.0 / 304.6 | -4.13 % | 244.3 / 245.5 | -0.47 % | 454.5 / 466.2 | -2.52 % | 363.8 / 364.7 | -0.24 % | pass |
| sg13g2_dfrbpq_1 | short | rise | dmp_ceff_elmore | 243.7 / 243.2 | +0.23 % | 107.4 / 113.6 | -5.46 % | 253.6 / 253.4 | +0.07 % | 108.8 / 114.2 | -4.69 % | reported |
| sg13g2_dfrbpq_1 | short | fall | dmp_ceff_elmore | 226.9 / 226.8 | +0.05 % | 83.2 / 85.3 | -2.51 % | 236.7 / 237.0 | -0.11 % | 85.0 / 86.6 | -1.86 % | reported |
| sg13g2_dfrbpq_1 | short | rise | ccs_ceff | 242.6 / 243.2 | -0.22 % | 114.6 / 113.6 | +0.90 % | 253.6 / 253.4 | +0.09 % | 116.1 / 114.2 | +1.72 % | pass |
| sg13g2_dfrbpq_1 | short | fall | ccs_ceff | 226.1 / 226.8 | -0.31 % | 83.0 / 85.3 | -2.67 % | 236.7 / 237.0 | -0.13 % | 86.4 / 86.6 | -0.26 % | pass |
| sg13g2_dfrbpq_1 | short | rise | prima | 242.9 / 243.2 | -0.12 % | 113.2 / 113.6 | -0.38 % | 253.1 / 253.4 | -0.14 % | 113.6 / 114.2 | -0.48 % | pass |
| sg13g2_dfrbpq_1 | short | fall | prima | 225.5 / 226.8 | -0.56 % | 84.6 / 85.3 | -0.86 % | 235.7 / 237.0 | -0.56 % | 85.4 / 86.6 | -1.38 % | pass |
| sg13g2_dfrbpq_1 | long | rise | dmp_ceff_elmore | 261.4 / 255.5 | +2.30 % | 217.5 / 246.2 | -11.66 % | 356.5 / 367.9 | -3.12 % | 285.8 / 309.3 | -7.62 % | reported |
| sg13g2_dfrbpq_1 | long | fall | dmp_ceff_elmore | 227.6 / 221.4 | +2.78 % | 163.2 / 160.5 | +1.70 % | 325.3 / 329.8 | -1.35 % | 249.8 / 241.3 | +3.52 % | reported |
| sg13g2_dfrbpq_1 | long | rise | ccs_ceff | 264.4 / 255.5 | +3.49 % | 223.0 / 246.2 | -9.43 % | 368.0 / 367.9 | +0.01 % | 332.8 / 309.3 | +7.59 % | pass |
| sg13g2_dfrbpq_1 | long | fall | ccs_ceff | 240.6 / 221.4 | +8.66 % | 132.0 / 160.5 | -17.78 % | 326.3 / 329.8 | -1.07 % | 269.1 / 241.3 | +11.54 % | pass |
| sg13g2_dfrbpq_1 | long | rise | prima | 255.5 / 255.5 | -0.01 % | 250.8 / 246.2 | +1.87 % | 367.5 / 367.9 | -0.13 % | 310.6 / 309.3 | +0.42 % | pass |
| sg13g2_dfrbpq_1 | long | fall | prima | 219.5 / 221.4 | -0.84 % | 159.9 / 160.5 | -0.37 % | 328.3 / 329.8 | -0.46 % | 241.3 / 241.3 | -0.01 % | pass |
| sg13g2_dfrbpq_1 | heavy | rise | dmp_ceff_elmore | 542.0 / 539.3 | +0.49 % | 685.4 / 767.3 | -10.67 % | 684.5 / 698.1 | -1.94 % | 735.6 / 792.7 | -7.20 % | reported |
| sg13g2_dfrbpq_1 | heavy | fall | dmp_ceff_elmore | 434.4 / 434.5 | -0.03 % | 526.1 / 547.2 | -3.86 % | 577.5 / 591.9 | -2.44 % | 592.0 / 594.4 | -0.41 % | reported |
| sg13g2_dfrbpq_1 | heavy | rise | ccs_ceff | 541.5 / 539.3 | +0.39 % | 705.4 / 767.3 | -8.06 % | 706.4 / 698.1 | +1.19 % | 790.8 / 792.7 | -0.25 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | ccs_ceff | 429.8 / 434.5 | -1.08 % | 501.0 / 547.2 | -8.43 % | 592.4 / 591.9 | +0.08 % | 612.3 / 594.4 | +3.00 % | pass |
| sg13g2_dfrbpq_1 | heavy | rise | prima | 538.0 / 539.3 | -0.24 % | 774.7 / 767.3 | +0.97 % | 696.0 / 698.1 | -0.30 % | 792.6 / 792.7 | -0.01 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | prima | 432.6 / 434.5 | -0.44 % | 545.2 / 547.2 | -0.37 % | 589.5 / 591.9 | -0.40 % | 591.0 / 594.4 | -0.57 % | pass |
| sg13g2_sdfbbp_1 | short | rise | dmp_ceff_elmore | 370.3 / 380.3 | -2.63 % | 107.6 / 114.2 | -5.74 % | 380.1 / 390.5 | -2.65 % | 109.1 / 114.8 | -4.98 % | reported |
| sg13g2_sdfbbp_1 | short | fall | dmp_ceff_elmore | 315.4 / 321.1 | -1.78 % | 83.7 / 86.7 | -3.51 % | 325.2 / 331.3 | -1.84 % | 85.5 / 87.6 | -2.38 % | reported |
| sg13g2_sdfbbp_1 | short | rise | ccs_ceff | 369.3 / 380.3 | -2.88 % | 114.8 / 114.2 | +0.50 % | 380.3 / 390.5 | -2.61 % | 116.9 / 114.8 | +1.85 % | pass |
| sg13g2_sdfbbp_1 | short | fall | ccs_ceff | 314.3 / 321.1 | -2.13 % | 83.6 / 86.7 | -3.62 % | 324.8 / 331.3 | -1.96 % | 87.1 / 87.6 | -0.61 % | pass |
| sg13g2_sdfbbp_1 | short | rise | prima | 369.9 / 380.3 | -2.73 % | 113.8 / 114.2 | -0.38 % | 380.0 / 390.5 | -2.68 % | 114.3 / 114.8 | -0.47 % | pass |
| sg13g2_sdfbbp_1 | short | fall | prima | 313.9 / 321.1 | -2.25 % | 85.3 / 86.7 | -1.66 % | 324.0 / 331.3 | -2.19 % | 86.2 / 87.6 | -1.65 % | pass |
| sg13g2_sdfbbp_1 | long | rise | dmp_ceff_elmore | 388.1 / 392.7 | -1.19 % | 217.5 / 246.3 | -11.70 % | 482.9 / 505.2 | -4.43 % | 285.7 / 309.6 | -7.73 % | reported |
| sg13g2_sdfbbp_1 | long | fall | dmp_ceff_elmore | 316.6 / 316.2 | +0.14 % | 163.7 / 161.9 | +1.09 % | 414.0 / 424.3 | -2.44 % | 249.8 / 241.7 | +3.35 % | reported |
| sg13g2_sdfbbp_1 | long | rise | ccs_ceff | 391.0 / 392.7 | -0.44 % | 219.9 / 246.3 | -10.70 % | 494.0 / 505.2 | -2.22 % | 330.5 / 309.6 | +6.76 % | pass |
| sg13g2_sdfbbp_1 | long | fall | ccs_ceff | 328.8 / 316.2 | +3.99 % | 132.4 / 161.9 | -18.19 % | 414.2 / 424.3 | -2.37 % | 269.6 / 241.7 | +11.53 % | pass |
| sg13g2_sdfbbp_1 | long | rise | prima | 383.2 / 392.7 | -2.42 % | 249.0 / 246.3 | +1.11 % | 495.2 / 505.2 | -1.99 % | 310.0 / 309.6 | +0.14 % | pass |
| sg13g2_sdfbbp_1 | long | fall | prima | 308.8 / 316.2 | -2.33 % | 160.6 / 161.9 | -0.81 % | 417.1 / 424.3 | -1.70 % | 241.2 / 241.7 | -0.22 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | dmp_ceff_elmore | 667.8 / 676.5 | -1.29 % | 685.7 / 767.8 | -10.69 % | 810.3 / 835.3 | -2.99 % | 735.9 / 793.2 | -7.21 % | reported |
| sg13g2_sdfbbp_1 | heavy | fall | dmp_ceff_elmore | 522.2 / 528.9 | -1.26 % | 525.0 / 547.7 | -4.15 % | 665.6 / 686.3 | -3.02 % | 591.1 / 595.1 | -0.68 % | reported |
| sg13g2_sdfbbp_1 | heavy | rise | ccs_ceff | 667.6 / 676.5 | -1.32 % | 706.1 / 767.8 | -8.03 % | 832.2 / 835.3 | -0.36 % | 790.6 / 793.2 | -0.32 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | ccs_ceff | 518.0 / 528.9 | -2.07 % | 501.3 / 547.7 | -8.47 % | 680.1 / 686.3 | -0.90 % | 614.1 / 595.1 | +3.19 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | prima | 664.0 / 676.5 | -1.85 % | 774.5 / 767.8 | +0.88 % | 822.0 / 835.3 | -1.59 % | 793.1 / 793.2 | -0.01 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | prima | 520.6 / 528.9 | -1.56 % | 545.2 / 547.7 | -0.46 % | 677.6 / 686.3 | -1.27 % | 591.4 / 595.1 | -0.62 % | pass |

24 of 72 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: -5.85 % (sg13g2_dfrbp_2, long, rise, ccs_ceff).
