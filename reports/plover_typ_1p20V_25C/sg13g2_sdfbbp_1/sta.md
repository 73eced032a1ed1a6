Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_sdfbbp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/sta.csv --summary reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/sta.md` at source fingerprint 66e1c0bbf91fa6c4, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1 | short | rise | dmp_ceff_elmore | 370.2 / 380.3 | -2.64 % | 107.5 / 114.2 | -5.83 % | 380.1 / 390.5 | -2.66 % | 109.0 / 114.8 | -5.06 % | reported |
| sg13g2_sdfbbp_1 | short | fall | dmp_ceff_elmore | 315.3 / 321.1 | -1.80 % | 83.6 / 86.7 | -3.55 % | 325.1 / 331.3 | -1.86 % | 85.5 / 87.6 | -2.42 % | reported |
| sg13g2_sdfbbp_1 | short | rise | ccs_ceff | 369.5 / 380.3 | -2.84 % | 115.2 / 114.2 | +0.90 % | 380.5 / 390.5 | -2.57 % | 117.8 / 114.8 | +2.60 % | pass |
| sg13g2_sdfbbp_1 | short | fall | ccs_ceff | 314.5 / 321.1 | -2.07 % | 84.0 / 86.7 | -3.14 % | 325.0 / 331.3 | -1.90 % | 87.5 / 87.6 | -0.16 % | pass |
| sg13g2_sdfbbp_1 | short | rise | prima | 370.0 / 380.3 | -2.69 % | 114.0 / 114.2 | -0.21 % | 380.2 / 390.5 | -2.64 % | 114.5 / 114.8 | -0.29 % | pass |
| sg13g2_sdfbbp_1 | short | fall | prima | 314.2 / 321.1 | -2.15 % | 85.5 / 86.7 | -1.37 % | 324.3 / 331.3 | -2.10 % | 86.4 / 87.6 | -1.38 % | pass |
| sg13g2_sdfbbp_1 | long | rise | dmp_ceff_elmore | 388.0 / 392.7 | -1.22 % | 217.5 / 246.3 | -11.70 % | 482.8 / 505.2 | -4.44 % | 285.7 / 309.6 | -7.72 % | reported |
| sg13g2_sdfbbp_1 | long | fall | dmp_ceff_elmore | 316.4 / 316.2 | +0.07 % | 163.7 / 161.9 | +1.09 % | 413.7 / 424.3 | -2.50 % | 249.8 / 241.7 | +3.35 % | reported |
| sg13g2_sdfbbp_1 | long | rise | ccs_ceff | 391.3 / 392.7 | -0.37 % | 222.6 / 246.3 | -9.60 % | 495.5 / 505.2 | -1.93 % | 334.5 / 309.6 | +8.05 % | pass |
| sg13g2_sdfbbp_1 | long | fall | ccs_ceff | 328.9 / 316.2 | +4.01 % | 133.3 / 161.9 | -17.67 % | 414.7 / 424.3 | -2.27 % | 275.6 / 241.7 | +14.01 % | pass |
| sg13g2_sdfbbp_1 | long | rise | prima | 383.2 / 392.7 | -2.44 % | 250.3 / 246.3 | +1.62 % | 495.1 / 505.2 | -2.00 % | 310.6 / 309.6 | +0.32 % | pass |
| sg13g2_sdfbbp_1 | long | fall | prima | 308.9 / 316.2 | -2.30 % | 160.5 / 161.9 | -0.86 % | 417.1 / 424.3 | -1.69 % | 240.6 / 241.7 | -0.47 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | dmp_ceff_elmore | 667.7 / 676.5 | -1.30 % | 685.6 / 767.8 | -10.70 % | 810.2 / 835.3 | -2.99 % | 735.9 / 793.2 | -7.22 % | reported |
| sg13g2_sdfbbp_1 | heavy | fall | dmp_ceff_elmore | 522.2 / 528.9 | -1.27 % | 524.8 / 547.7 | -4.19 % | 665.5 / 686.3 | -3.03 % | 590.9 / 595.1 | -0.71 % | reported |
| sg13g2_sdfbbp_1 | heavy | rise | ccs_ceff | 668.1 / 676.5 | -1.24 % | 705.4 / 767.8 | -8.12 % | 832.8 / 835.3 | -0.30 % | 791.2 / 793.2 | -0.24 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | ccs_ceff | 517.7 / 528.9 | -2.11 % | 500.6 / 547.7 | -8.60 % | 679.5 / 686.3 | -1.00 % | 611.8 / 595.1 | +2.81 % | pass |
| sg13g2_sdfbbp_1 | heavy | rise | prima | 664.2 / 676.5 | -1.82 % | 774.3 / 767.8 | +0.85 % | 822.1 / 835.3 | -1.58 % | 792.8 / 793.2 | -0.04 % | pass |
| sg13g2_sdfbbp_1 | heavy | fall | prima | 520.4 / 528.9 | -1.61 % | 544.1 / 547.7 | -0.67 % | 677.3 / 686.3 | -1.31 % | 589.1 / 595.1 | -1.00 % | pass |

6 of 18 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: -2.64 % (sg13g2_sdfbbp_1, short, rise, prima).
