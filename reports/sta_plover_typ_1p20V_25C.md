Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 --report build/reports/sta_plover_typ_1p20V_25C.csv --summary reports/sta_plover_typ_1p20V_25C.md` at source fingerprint e001eb26d11f834f, with the OpenSTA delay calculators ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff is gated at 10 %, and the other calculators' figures are reported only. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | short | rise | ccs_ceff | 267.5 / 278.4 | -3.93 % | 109.8 / 113.7 | -3.49 % | 278.8 / 288.6 | -3.41 % | 117.0 / 114.4 | +2.25 % | pass |
| sg13g2_dfrbp_1 | short | fall | ccs_ceff | 239.6 / 245.9 | -2.56 % | 80.1 / 85.8 | -6.60 % | 250.4 / 256.1 | -2.24 % | 88.2 / 86.9 | +1.48 % | pass |
| sg13g2_dfrbp_1 | short | rise | prima | 199.1 / 278.4 | -28.47 % | 113.1 / 113.7 | -0.57 % | 209.3 / 288.6 | -27.48 % | 113.6 / 114.4 | -0.76 % | over, not gated |
| sg13g2_dfrbp_1 | short | fall | prima | 186.6 / 245.9 | -24.11 % | 84.5 / 85.8 | -1.51 % | 196.8 / 256.1 | -23.17 % | 85.4 / 86.9 | -1.74 % | over, not gated |
| sg13g2_dfrbp_1 | long | rise | ccs_ceff | 295.4 / 290.9 | +1.55 % | 202.1 / 245.7 | -17.74 % | 391.4 / 403.2 | -2.93 % | 323.5 / 309.4 | +4.57 % | pass |
| sg13g2_dfrbp_1 | long | fall | ccs_ceff | 257.1 / 241.0 | +6.67 % | 127.0 / 160.9 | -21.05 % | 339.2 / 349.0 | -2.80 % | 275.0 / 241.4 | +13.91 % | pass |
| sg13g2_dfrbp_1 | long | rise | prima | 213.1 / 290.9 | -26.74 % | 248.6 / 245.7 | +1.18 % | 325.0 / 403.2 | -19.40 % | 308.5 / 309.4 | -0.31 % | over, not gated |
| sg13g2_dfrbp_1 | long | fall | prima | 181.7 / 241.0 | -24.60 % | 158.9 / 160.9 | -1.26 % | 290.1 / 349.0 | -16.87 % | 240.0 / 241.4 | -0.58 % | over, not gated |
| sg13g2_dfrbp_1 | heavy | rise | ccs_ceff | 565.8 / 574.6 | -1.53 % | 697.1 / 766.9 | -9.10 % | 729.1 / 733.4 | -0.58 % | 789.2 / 792.7 | -0.44 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | ccs_ceff | 443.4 / 453.5 | -2.24 % | 490.0 / 547.0 | -10.43 % | 603.7 / 611.0 | -1.19 % | 617.7 / 594.4 | +3.93 % | pass |
| sg13g2_dfrbp_1 | heavy | rise | prima | 504.9 / 574.6 | -12.13 % | 771.7 / 766.9 | +0.63 % | 663.0 / 733.4 | -9.60 % | 790.1 / 792.7 | -0.34 % | pass |
| sg13g2_dfrbp_1 | heavy | fall | prima | 398.5 / 453.5 | -12.13 % | 542.0 / 547.0 | -0.92 % | 555.3 / 611.0 | -9.11 % | 588.6 / 594.4 | -0.98 % | pass |
| sg13g2_dfrbp_2 | short | rise | ccs_ceff | 275.3 / 290.1 | -5.10 % | 61.7 / 65.2 | -5.29 % | 285.4 / 300.5 | -5.02 % | 71.0 / 67.4 | +5.30 % | pass |
| sg13g2_dfrbp_2 | short | fall | ccs_ceff | 243.3 / 252.1 | -3.47 % | 46.7 / 51.8 | -9.88 % | 252.9 / 262.4 | -3.63 % | 56.7 / 54.6 | +3.82 % | pass |
| sg13g2_dfrbp_2 | short | rise | prima | 179.1 / 290.1 | -38.26 % | 64.1 / 65.2 | -1.71 % | 189.4 / 300.5 | -36.99 % | 66.0 / 67.4 | -2.00 % | over, not gated |
| sg13g2_dfrbp_2 | short | fall | prima | 170.6 / 252.1 | -32.34 % | 50.2 / 51.8 | -3.16 % | 180.7 / 262.4 | -31.15 % | 52.5 / 54.6 | -3.90 % | over, not gated |
| sg13g2_dfrbp_2 | long | rise | ccs_ceff | 284.5 / 281.3 | +1.14 % | 83.2 / 109.9 | -24.36 % | 355.7 / 381.5 | -6.75 % | 252.2 / 213.5 | +18.12 % | pass |
| sg13g2_dfrbp_2 | long | fall | ccs_ceff | 250.8 / 243.2 | +3.11 % | 58.3 / 63.2 | -7.79 % | 312.3 / 332.7 | -6.15 % | 225.6 / 181.0 | +24.66 % | pass |
| sg13g2_dfrbp_2 | long | rise | prima | 172.6 / 281.3 | -38.64 % | 113.6 / 109.9 | +3.30 % | 273.1 / 381.5 | -28.41 % | 213.8 / 213.5 | +0.12 % | over, not gated |
| sg13g2_dfrbp_2 | long | fall | prima | 163.1 / 243.2 | -32.94 % | 57.1 / 63.2 | -9.66 % | 251.5 / 332.7 | -24.39 % | 179.6 / 181.0 | -0.75 % | over, not gated |
| sg13g2_dfrbp_2 | heavy | rise | ccs_ceff | 379.6 / 383.3 | -0.97 % | 328.6 / 373.2 | -11.97 % | 529.5 / 551.4 | -3.97 % | 499.3 / 467.5 | +6.80 % | pass |
| sg13g2_dfrbp_2 | heavy | fall | ccs_ceff | 323.9 / 304.6 | +6.35 % | 197.7 / 245.5 | -19.49 % | 448.1 / 466.2 | -3.88 % | 417.1 / 364.7 | +14.37 % | pass |
| sg13g2_dfrbp_2 | heavy | rise | prima | 279.8 / 383.3 | -27.01 % | 376.3 / 373.2 | +0.81 % | 447.6 / 551.4 | -18.83 % | 465.1 / 467.5 | -0.52 % | over, not gated |
| sg13g2_dfrbp_2 | heavy | fall | prima | 225.8 / 304.6 | -25.87 % | 244.1 / 245.5 | -0.56 % | 387.9 / 466.2 | -16.81 % | 365.1 / 364.7 | +0.11 % | over, not gated |
| sg13g2_dfrbpq_1 | short | rise | ccs_ceff | 242.4 / 243.2 | -0.33 % | 110.2 / 113.6 | -2.95 % | 253.6 / 253.4 | +0.06 % | 117.0 / 114.2 | +2.48 % | pass |
| sg13g2_dfrbpq_1 | short | fall | ccs_ceff | 225.6 / 226.8 | -0.51 % | 80.4 / 85.3 | -5.76 % | 236.3 / 237.0 | -0.28 % | 86.0 / 86.6 | -0.71 % | pass |
| sg13g2_dfrbpq_1 | short | rise | prima | 188.5 / 243.2 | -22.49 % | 113.3 / 113.6 | -0.24 % | 198.6 / 253.4 | -21.61 % | 113.7 / 114.2 | -0.37 % | over, not gated |
| sg13g2_dfrbpq_1 | short | fall | prima | 180.5 / 226.8 | -20.43 % | 84.4 / 85.3 | -1.08 % | 190.6 / 237.0 | -19.58 % | 85.2 / 86.6 | -1.61 % | over, not gated |
| sg13g2_dfrbpq_1 | long | rise | ccs_ceff | 266.7 / 255.5 | +4.37 % | 216.0 / 246.2 | -12.26 % | 366.7 / 367.9 | -0.33 % | 332.1 / 309.3 | +7.36 % | pass |
| sg13g2_dfrbpq_1 | long | fall | ccs_ceff | 242.7 / 221.4 | +9.64 % | 127.7 / 160.5 | -20.42 % | 325.6 / 329.8 | -1.28 % | 266.6 / 241.3 | +10.48 % | pass |
| sg13g2_dfrbpq_1 | long | rise | prima | 202.2 / 255.5 | -20.87 % | 249.2 / 246.2 | +1.20 % | 314.1 / 367.9 | -14.63 % | 308.5 / 309.3 | -0.26 % | over, not gated |
| sg13g2_dfrbpq_1 | long | fall | prima | 175.3 / 221.4 | -20.83 % | 158.8 / 160.5 | -1.05 % | 283.9 / 329.8 | -13.93 % | 240.0 / 241.3 | -0.55 % | over, not gated |
| sg13g2_dfrbpq_1 | heavy | rise | ccs_ceff | 540.6 / 539.3 | +0.24 % | 698.7 / 767.3 | -8.94 % | 704.1 / 698.1 | +0.86 % | 788.8 / 792.7 | -0.50 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | ccs_ceff | 429.4 / 434.5 | -1.17 % | 491.6 / 547.2 | -10.16 % | 589.9 / 591.9 | -0.34 % | 616.8 / 594.4 | +3.77 % | pass |
| sg13g2_dfrbpq_1 | heavy | rise | prima | 492.3 / 539.3 | -8.73 % | 771.8 / 767.3 | +0.59 % | 650.3 / 698.1 | -6.84 % | 790.1 / 792.7 | -0.34 % | pass |
| sg13g2_dfrbpq_1 | heavy | fall | prima | 391.5 / 434.5 | -9.89 % | 542.3 / 547.2 | -0.89 % | 548.3 / 591.9 | -7.36 % | 588.4 / 594.4 | -1.01 % | pass |
| sg13g2_sdfbbp_1 | short | rise | ccs_ceff | 368.1 / 380.3 | -3.20 % | 110.9 / 114.2 | -2.91 % | 379.5 / 390.5 | -2.81 % | 117.9 / 114.8 | +2.73 % | pass |
| sg13g2_sdfbbp_1 | short | fall | ccs_ceff | 313.9 / 321.1 | -2.26 % | 80.8 / 86.7 | -6.76 % | 324.6 / 331.3 | -2.01 % | 89.1 / 87.6 | +1.70 % | pass |
| sg13g2_sdfbbp_1 | short | rise | prima | 295.5 / 380.3 | -22.29 % | 113.8 / 114.2 | -0.35 % | 305.7 / 390.5 | -21.72 % | 114.3 / 114.8 | -0.46 % | over, not gated |
| sg13g2_sdfbbp_1 | short | fall | prima | 254.6 / 321.1 | -20.71 % | 85.1 / 86.7 | -1.82 % | 264.7 / 331.3 | -20.09 % | 86.0 / 87.6 | -1.82 % | over, not gated |
| sg13g2_sdfbbp_1 | long | rise | ccs_ceff | 393.8 / 392.7 | +0.28 % | 214.0 / 246.3 | -13.12 % | 492.9 / 505.2 | -2.44 % | 332.9 / 309.6 | +7.52 % | pass |
| sg13g2_sdfbbp_1 | long | fall | ccs_ceff | 331.6 / 316.2 | +4.86 % | 127.7 / 161.9 | -21.13 % | 413.3 / 424.3 | -2.58 % | 264.7 / 241.7 | +9.53 % | pass |
| sg13g2_sdfbbp_1 | long | rise | prima | 309.9 / 392.7 | -21.10 % | 249.0 / 246.3 | +1.11 % | 421.7 / 505.2 | -16.54 % | 308.7 / 309.6 | -0.30 % | over, not gated |
| sg13g2_sdfbbp_1 | long | fall | prima | 250.2 / 316.2 | -20.86 % | 159.4 / 161.9 | -1.55 % | 358.3 / 424.3 | -15.55 % | 240.1 / 241.7 | -0.65 % | over, not gated |
| sg13g2_sdfbbp_1 | heavy | rise | ccs_ceff | 666.7 / 676.5 | -1.45 % | 735.0 / 767.8 | -4.27 % | 840.9 / 835.3 | +0.68 % | 819.7 / 793.2 | +3.35 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | ccs_ceff | 517.7 / 528.9 | -2.12 % | 490.1 / 547.7 | -10.53 % | 677.7 / 686.3 | -1.25 % | 618.2 / 595.1 | +3.88 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | prima | 601.4 / 676.5 | -11.11 % | 771.6 / 767.8 | +0.50 % | 759.4 / 835.3 | -9.08 % | 790.2 / 793.2 | -0.37 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | prima | 468.3 / 528.9 | -11.45 % | 542.6 / 547.7 | -0.93 % | 625.1 / 686.3 | -8.91 % | 588.9 / 595.1 | -1.04 % | pass |

0 of 48 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst far-node delay error: -36.99 % (sg13g2_dfrbp_2, short, rise, prima).
