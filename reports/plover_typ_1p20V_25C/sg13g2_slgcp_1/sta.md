Made by `plover sta --library lib/plover_typ_1p20V_25C.lib --cells sg13g2_slgcp_1 --report build/reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/sta.csv --summary reports/plover_typ_1p20V_25C/sg13g2_slgcp_1/sta.md` at source fingerprint cf868c539d3bd64a, with the OpenSTA delay calculators dmp_ceff_elmore, ccs_ceff, prima. plover_typ_1p20V_25C.lib carries output_current vectors, which OpenSTA uses on this net because it has parasitics. Generated file.

# OpenSTA against ngspice on pi-model nets of plover_typ_1p20V_25C.lib

Each net is driven from Q of one flop clocked with a 96.6 ps transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to 80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of ccs_ceff, prima is gated at 10 %. dmp_ceff_elmore reads only the NLDM tables and is reported, not gated, to show which errors the vectors cause. The cell's other outputs are left open in both the netlist and the deck. Figures are OpenSTA / ngspice.

| Pi model | C1 | R | C2 |
|---|---|---|---|
| short | 5 fF | 500 ohm | 20 fF |
| long | 5 fF | 2000 ohm | 50 fF |
| heavy | 20 fF | 1000 ohm | 150 fF |

| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1 | short | rise | dmp_ceff_elmore | 165.3 / 165.0 | +0.17 % | 109.1 / 115.3 | -5.41 % | 175.2 / 175.3 | -0.06 % | 110.5 / 116.0 | -4.78 % | reported |
| sg13g2_slgcp_1 | short | fall | dmp_ceff_elmore | 146.9 / 146.1 | +0.50 % | 84.3 / 86.9 | -3.01 % | 156.7 / 156.3 | +0.22 % | 86.1 / 88.1 | -2.25 % | reported |
| sg13g2_slgcp_1 | short | rise | ccs_ceff | 164.0 / 165.0 | -0.63 % | 116.3 / 115.3 | +0.86 % | 174.9 / 175.3 | -0.20 % | 119.0 / 116.0 | +2.54 % | pass |
| sg13g2_slgcp_1 | short | fall | ccs_ceff | 146.0 / 146.1 | -0.09 % | 84.2 / 86.9 | -3.09 % | 156.5 / 156.3 | +0.12 % | 87.8 / 88.1 | -0.31 % | pass |
| sg13g2_slgcp_1 | short | rise | prima | 164.1 / 165.0 | -0.60 % | 115.2 / 115.3 | -0.09 % | 174.2 / 175.3 | -0.61 % | 115.8 / 116.0 | -0.22 % | pass |
| sg13g2_slgcp_1 | short | fall | prima | 145.2 / 146.1 | -0.66 % | 85.9 / 86.9 | -1.11 % | 155.3 / 156.3 | -0.66 % | 86.8 / 88.1 | -1.40 % | pass |
| sg13g2_slgcp_1 | long | rise | dmp_ceff_elmore | 184.0 / 177.9 | +3.39 % | 219.3 / 248.2 | -11.66 % | 278.6 / 290.1 | -3.96 % | 286.9 / 310.2 | -7.51 % | reported |
| sg13g2_slgcp_1 | long | fall | dmp_ceff_elmore | 148.4 / 142.2 | +4.31 % | 164.7 / 162.6 | +1.31 % | 245.7 / 249.5 | -1.50 % | 250.5 / 242.0 | +3.48 % | reported |
| sg13g2_slgcp_1 | long | rise | ccs_ceff | 186.6 / 177.9 | +4.87 % | 221.3 / 248.2 | -10.84 % | 290.2 / 290.1 | +0.02 % | 335.0 / 310.2 | +7.97 % | pass |
| sg13g2_slgcp_1 | long | fall | ccs_ceff | 160.9 / 142.2 | +13.15 % | 133.3 / 162.6 | -17.99 % | 246.4 / 249.5 | -1.22 % | 275.6 / 242.0 | +13.84 % | pass |
| sg13g2_slgcp_1 | long | rise | prima | 177.3 / 177.9 | -0.37 % | 250.8 / 248.2 | +1.04 % | 288.9 / 290.1 | -0.40 % | 311.0 / 310.2 | +0.26 % | pass |
| sg13g2_slgcp_1 | long | fall | prima | 140.0 / 142.2 | -1.56 % | 161.3 / 162.6 | -0.75 % | 248.1 / 249.5 | -0.53 % | 242.0 / 242.0 | -0.02 % | pass |
| sg13g2_slgcp_1 | heavy | rise | dmp_ceff_elmore | 464.5 / 461.8 | +0.58 % | 687.1 / 768.0 | -10.53 % | 607.0 / 620.5 | -2.17 % | 737.3 / 794.1 | -7.16 % | reported |
| sg13g2_slgcp_1 | heavy | fall | dmp_ceff_elmore | 355.9 / 354.6 | +0.38 % | 527.2 / 547.6 | -3.72 % | 498.9 / 512.0 | -2.55 % | 593.0 / 595.3 | -0.38 % | reported |
| sg13g2_slgcp_1 | heavy | rise | ccs_ceff | 464.3 / 461.8 | +0.53 % | 707.1 / 768.0 | -7.92 % | 629.5 / 620.5 | +1.45 % | 793.0 / 794.1 | -0.13 % | pass |
| sg13g2_slgcp_1 | heavy | fall | ccs_ceff | 351.1 / 354.6 | -0.98 % | 502.3 / 547.6 | -8.27 % | 512.9 / 512.0 | +0.19 % | 614.3 / 595.3 | +3.19 % | pass |
| sg13g2_slgcp_1 | heavy | rise | prima | 461.2 / 461.8 | -0.14 % | 774.5 / 768.0 | +0.85 % | 619.0 / 620.5 | -0.23 % | 794.3 / 794.1 | +0.03 % | pass |
| sg13g2_slgcp_1 | heavy | fall | prima | 353.4 / 354.6 | -0.32 % | 545.3 / 547.6 | -0.42 % | 510.3 / 512.0 | -0.32 % | 591.9 / 595.3 | -0.57 % | pass |

6 of 18 rows give exactly the figures of OpenSTA's dmp_ceff_elmore calculator (NLDM with effective capacitance), run on the same files.

Worst gated far-node delay error: +1.45 % (sg13g2_slgcp_1, heavy, rise, ccs_ceff).
