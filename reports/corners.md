# Corners

<!-- section plates, written by tclsh bin/accrue report corners -->
## Plates and output capacitance

Written by `tclsh bin/accrue report corners` on commit 9448570, from `bin/accrue caps` and `bin/accrue char` at each corner.
The plates are sized and drawn at tt_025C_1v80 alone, as a layout is, and every corner measures them as drawn (`cells/sized/`).
In the combined models the ss and ff sections carry nominal resistors and capacitors, and the MIM card has no temperature term, so the MIM plates keep their value at every process and temperature corner.
A MOS hold plate is a gate capacitor, so it moves with process and temperature.

| figure | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ff_100C_1v95 | ff_n40C_1v95 | hh_025C_1v80 | ll_025C_1v80 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| section | tt | tt | ss | ss | ff | ff | hh | ll |
| VDD (V) | 1.8 | 1.8 | 1.6 | 1.6 | 1.95 | 1.95 | 1.8 | 1.8 |
| temperature (°C) | 25 | 100 | 100 | -40 | 100 | -40 | 25 | 25 |
| cap_mim_m3_1 fit, area (fF/µm²) | 2.000000 | 2.000000 | 2.000000 | 2.000000 | 2.000000 | 2.000000 | 2.230000 | 1.780000 |
| cap_mim_m3_1 fit, edge (fF/µm) | 0.600000 | 0.600000 | 0.600000 | 0.600000 | 0.600000 | 0.600000 | 1.092700 | 0.195800 |
| cap_mim_m3_1 fit, const (fF) | 0.045000 | 0.045000 | 0.045000 | 0.045000 | 0.045000 | 0.045000 | 0.133856 | 0.005384 |
| cap_mim_m3_2 fit, area (fF/µm²) | 2.000000 | 2.000000 | 2.000000 | 2.000000 | 2.000000 | 2.000000 | 2.230000 | 1.780000 |
| cap_mim_m3_2 fit, edge (fF/µm) | 0.600000 | 0.600000 | 0.600000 | 0.600000 | 0.600000 | 0.600000 | 1.092700 | 0.195800 |
| cap_mim_m3_2 fit, const (fF) | 0.045000 | 0.045000 | 0.045000 | 0.045000 | 0.045000 | 0.045000 | 0.133856 | 0.005384 |
| nfet_gate fit, area (fF/µm²) | 7.844716 | 7.805581 | 7.802447 | 7.878960 | 7.808670 | 7.884326 | 7.844716 | 7.844716 |
| nfet_gate fit, edge (fF/µm) | 0.334549 | 0.335889 | 0.317513 | 0.315205 | 0.355028 | 0.352463 | 0.334549 | 0.334549 |
| nfet_gate fit, const (fF) | -0.016556 | -0.018717 | -0.018880 | -0.014701 | -0.018497 | -0.014421 | -0.016556 | -0.016556 |
| pfet_gate fit, area (fF/µm²) | 7.953947 | 7.819228 | 7.831740 | 8.061064 | 7.806527 | 8.043185 | 7.953947 | 7.953947 |
| pfet_gate fit, edge (fF/µm) | 0.171865 | 0.172737 | 0.173051 | 0.170896 | 0.172549 | 0.172873 | 0.171865 | 0.171865 |
| pfet_gate fit, const (fF) | -0.261899 | -0.350846 | -0.347887 | -0.196998 | -0.354225 | -0.200744 | -0.261899 | -0.261899 |
| nfet_gate, 10 µm square at 0 V (fF) | 220.419 | 243.263 | 240.090 | 219.294 | 246.939 | 216.742 | 220.419 | 220.419 |
| nfet_gate, 10 µm square at 1.8 V (fF) | 787.797 | 783.892 | 783.394 | 791.032 | 784.392 | 791.942 | 787.797 | 787.797 |
| pfet_gate, 10 µm square at 0 V (fF) | 332.973 | 271.658 | 275.737 | 467.308 | 267.774 | 429.838 | 332.973 | 332.973 |
| pfet_gate, 10 µm square at 0.9 V (fF) | 796.811 | 783.259 | 784.520 | 807.583 | 781.979 | 805.804 | 796.811 | 796.811 |
| pfet_gate, 10 µm square at 1.8 V (fF) | 842.995 | 841.398 | 841.530 | 843.873 | 841.261 | 843.823 | 842.995 | 842.995 |
| accrue_bitcap_buf, drawn cap_mim_m3_1 plate (fF) | 20.0000 | 20.0000 | 20.0000 | 20.0000 | 20.0000 | 20.0000 | 23.6600 | 16.7466 |
| accrue_bitcap_buf, from tt_025C_1v80 (%) | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +18.300 | -16.267 |
| accrue_sample_mim, drawn cap_mim_m3_1 hold plate at 0.9 V (fF) | 1500.0000 | 1500.0000 | 1500.0000 | 1500.0000 | 1500.0000 | 1500.0000 | 1684.1236 | 1325.7541 |
| accrue_sample_mim, from tt_025C_1v80 (%) | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +12.275 | -11.616 |
| accrue_sample_mim, variation from 0.3 to 1.5 V (%) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| accrue_sample_pmos, drawn pfet_gate hold plate at 0.9 V (fF) | 1499.9425 | 1474.4855 | 1476.8528 | 1520.1775 | 1472.0838 | 1516.8277 | 1499.9425 | 1499.9425 |
| accrue_sample_pmos, from tt_025C_1v80 (%) | +0.000 | -1.697 | -1.539 | +1.349 | -1.857 | +1.126 | +0.000 | +0.000 |
| accrue_sample_pmos, variation from 0.3 to 1.5 V (%) | 18.378 | 31.691 | 29.872 | 15.359 | 33.588 | 15.885 | 18.378 | 18.378 |
| cap_mim_m3_2, drawn cap_mim_m3_2 plate (fF) | 1500.0000 | 1500.0000 | 1500.0000 | 1500.0000 | 1500.0000 | 1500.0000 | 1684.1236 | 1325.7541 |
| cap_mim_m3_2, from tt_025C_1v80 (%) | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +12.275 | -11.616 |
| nfet_gate, drawn nfet_gate plate (fF) | 1499.9957 | 1492.5494 | 1491.6982 | 1506.2603 | 1493.4028 | 1507.7979 | 1499.9957 | 1499.9957 |
| nfet_gate, from tt_025C_1v80 (%) | +0.000 | -0.496 | -0.553 | +0.418 | -0.440 | +0.520 | +0.000 | +0.000 |
| sky130_fd_sc_hd__ebufn_2, C_Z with the switch off (fF) | 2.8386 | 2.9933 | 2.8880 | 2.5359 | 3.0466 | 2.7728 | 2.8386 | 2.8386 |
| sky130_fd_sc_hd__ebufn_2, C_Z with the switch off (fF) from tt_025C_1v80 (%) | +0.000 | +5.447 | +1.738 | -10.666 | +7.327 | -2.320 | +0.000 | +0.000 |
| sky130_fd_sc_hd__ebufn_2, C_Z·VDD², the net's switching energy with no load (fJ) | 9.1972 | 9.6982 | 7.3932 | 6.4919 | 11.5849 | 10.5435 | 9.1972 | 9.1972 |
| sky130_fd_sc_hd__ebufn_2, C_Z·VDD², the net's switching energy with no load (fJ) from tt_025C_1v80 (%) | +0.000 | +5.447 | -19.615 | -29.415 | +25.961 | +14.638 | +0.000 | +0.000 |
| sky130_fd_sc_hd__ebufn_2, internal energy of an A rise and fall at 0.122474 ns with no load (fJ) | 10.5677 | 11.3777 | 8.1748 | 8.3014 | 17.0093 | 13.1260 | 10.5677 | 10.5677 |
| sky130_fd_sc_hd__ebufn_2, internal energy of an A rise and fall at 0.122474 ns with no load (fJ) from tt_025C_1v80 (%) | +0.000 | +7.664 | -22.644 | -21.446 | +60.955 | +24.208 | +0.000 | +0.000 |
| accrue_sample_mim, C_Z with the switch off (fF) | 1501.4231 | 1501.4308 | 1501.5221 | 1501.4981 | 1501.3796 | 1501.3694 | 1685.5396 | 1327.1838 |
| accrue_sample_mim, C_Z with the switch off (fF) from tt_025C_1v80 (%) | +0.000 | +0.001 | +0.007 | +0.005 | -0.003 | -0.004 | +12.263 | -11.605 |
| accrue_sample_mim, C_Z·VDD², the net's switching energy with no load (fJ) | 4864.6107 | 4864.6357 | 3843.8965 | 3843.8350 | 5708.9957 | 5708.9572 | 5461.1483 | 4300.0756 |
| accrue_sample_mim, C_Z·VDD², the net's switching energy with no load (fJ) from tt_025C_1v80 (%) | +0.000 | +0.001 | -20.982 | -20.984 | +17.358 | +17.357 | +12.263 | -11.605 |
| accrue_sample_mim, internal energy of an A rise and fall at 0.122474 ns with no load (fJ) | 39.0321 | 41.2488 | 31.0371 | 28.0645 | 51.5335 | 45.4833 | 39.0626 | 39.0052 |
| accrue_sample_mim, internal energy of an A rise and fall at 0.122474 ns with no load (fJ) from tt_025C_1v80 (%) | +0.000 | +5.679 | -20.483 | -28.099 | +32.029 | +16.528 | +0.078 | -0.069 |
| accrue_sample_pmos, C_Z with the switch off (fF) | 1418.0500 | 1351.8642 | 1329.8774 | 1458.6645 | 1364.2343 | 1473.8358 | 1418.0500 | 1418.0500 |
| accrue_sample_pmos, C_Z with the switch off (fF) from tt_025C_1v80 (%) | +0.000 | -4.667 | -6.218 | +2.864 | -3.795 | +3.934 | +0.000 | +0.000 |
| accrue_sample_pmos, C_Z·VDD², the net's switching energy with no load (fJ) | 4594.4821 | 4380.0401 | 3404.4861 | 3734.1812 | 5187.5009 | 5604.2605 | 4594.4821 | 4594.4821 |
| accrue_sample_pmos, C_Z·VDD², the net's switching energy with no load (fJ) from tt_025C_1v80 (%) | +0.000 | -4.667 | -25.901 | -18.725 | +12.907 | +21.978 | +0.000 | +0.000 |
| accrue_sample_pmos, internal energy of an A rise and fall at 0.122474 ns with no load (fJ) | 38.7984 | 40.9110 | 31.1358 | 27.1067 | 51.5414 | 43.9362 | 38.7984 | 38.7984 |
| accrue_sample_pmos, internal energy of an A rise and fall at 0.122474 ns with no load (fJ) from tt_025C_1v80 (%) | +0.000 | +5.445 | -19.750 | -30.135 | +32.844 | +13.242 | +0.000 | +0.000 |

<!-- section paths, written by tclsh bin/accrue check corners -->
## Timed paths at every corner

Written by `tclsh bin/accrue check corners` on commit 9448570.
One OpenSTA session (`define_corners`, a library a corner, each built where there is one and else committed) times the paths of `tests/cases/path_top.v` at every corner, and ngspice simulates the chain whole at each corner, as `bin/accrue check path` does at one. Every path must be within 10 % of ngspice. Each cell gives OpenSTA's delay, ngspice's delay and the error, in ns.

| path | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ff_100C_1v95 | ff_n40C_1v95 | hh_025C_1v80 | ll_025C_1v80 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| c1_rise, 0.07 ns, 7 fF | 0.2337 / 0.2364 (-1.15 %) | 0.2291 / 0.2318 (-1.14 %) | 0.3455 / 0.3494 (-1.13 %) | 0.3928 / 0.3964 (-0.92 %) | 0.1941 / 0.1960 (-0.95 %) | 0.1872 / 0.1893 (-1.10 %) | 0.2473 / 0.2499 (-1.03 %) | 0.2216 / 0.2242 (-1.18 %) |
| c1_fall, 0.07 ns, 7 fF | 0.2535 / 0.2534 (+0.02 %) | 0.2499 / 0.2499 (+0.00 %) | 0.3677 / 0.3686 (-0.23 %) | 0.4330 / 0.4343 (-0.29 %) | 0.1932 / 0.1932 (+0.01 %) | 0.1901 / 0.1898 (+0.15 %) | 0.2598 / 0.2598 (+0.03 %) | 0.2476 / 0.2476 (+0.01 %) |
| c2_rise, 0.07 ns, 150 fF | 0.7614 / 0.7640 (-0.34 %) | 0.7123 / 0.7150 (-0.38 %) | 1.0750 / 1.0790 (-0.37 %) | 1.3939 / 1.3975 (-0.26 %) | 0.6578 / 0.6600 (-0.34 %) | 0.6606 / 0.6628 (-0.33 %) | 0.7746 / 0.7775 (-0.38 %) | 0.7492 / 0.7518 (-0.35 %) |
| c2_fall, 0.07 ns, 150 fF | 0.4857 / 0.4858 (-0.01 %) | 0.5073 / 0.5073 (+0.01 %) | 0.7203 / 0.7214 (-0.15 %) | 0.7263 / 0.7276 (-0.18 %) | 0.3935 / 0.3936 (-0.02 %) | 0.3551 / 0.3548 (+0.08 %) | 0.4916 / 0.4917 (-0.01 %) | 0.4805 / 0.4805 (+0.00 %) |
| c3_rise, 0.9 ns, 150 fF | 0.8618 / 0.8638 (-0.23 %) | 0.8016 / 0.8038 (-0.28 %) | 1.2915 / 1.3017 (-0.78 %) | 1.6672 / 1.6763 (-0.54 %) | 0.6801 / 0.6814 (-0.20 %) | 0.6786 / 0.6799 (-0.20 %) | 0.8748 / 0.8772 (-0.27 %) | 0.8497 / 0.8518 (-0.24 %) |
| c3_fall, 0.9 ns, 150 fF | 0.7525 / 0.7537 (-0.16 %) | 0.7175 / 0.7183 (-0.11 %) | 1.0453 / 1.0550 (-0.92 %) | 1.2037 / 1.2132 (-0.78 %) | 0.5565 / 0.5568 (-0.05 %) | 0.5685 / 0.5691 (-0.10 %) | 0.7584 / 0.7596 (-0.16 %) | 0.7473 / 0.7485 (-0.16 %) |

The worst error by corner: tt_025C_1v80 -1.15 %, tt_100C_1v80 -1.14 %, ss_100C_1v60 -1.13 %, ss_n40C_1v60 -0.92 %, ff_100C_1v95 -0.95 %, ff_n40C_1v95 -1.10 %, hh_025C_1v80 -1.03 %, ll_025C_1v80 -1.18 %.
