# Capacitor stage at tt_025C_1v80

This report was written by `tclsh bin/accrue caps --corner tt_025C_1v80` on commit 9b1ea8c.
Every value comes from our own ngspice-45 runs. The ladders, fits, sized plates and playback use the combined sky130 models (`libs.tech/combined/sky130.lib.spice`), which signoff and our Liberty use, and the MIM ladders are run again on `libs.tech/ngspice/sky130.lib.spice` for the documents' figures.
Each device is a square of side s on a 1 V AC source at 1 MHz above its DC bias, and C = |I|/(2πf).
Re(I)/Im(I) is printed beside each value because |I| equals 2πfC only while the device has no loss.

## Device classes

| class | device | driven terminal | other terminal | DC bias (V) | model bins | ladder (µm) | three-plate solve (µm) | playback (µm) |
|---|---|---|---|---:|---|---|---|---|
| cap_mim_m3_1 | sky130_fd_pr__cap_mim_m3_1 | top plate (c0) | bottom plate (c1) | 0 | none | 1, 2, 5, 10, 20, 30 | 1, 10, 20 | 3, 7.5, 25 |
| cap_mim_m3_2 | sky130_fd_pr__cap_mim_m3_2 | top plate (c0) | bottom plate (c1) | 0 | none | 1, 2, 5, 10, 20, 30 | 1, 10, 20 | 3, 7.5, 25 |
| nfet_gate | sky130_fd_pr__nfet_01v8 | gate | source, drain and body | 1.8 | read from the corner's models | 1, 2, 5, 10, 15, 20 | 10, 15, 20 | 3, 7.5, 17 |
| pfet_gate | sky130_fd_pr__pfet_01v8 | gate | source, drain and n-well | 0.9 | read from the corner's models | 1, 2, 5, 10, 15, 20 | 10, 15, 20 | 3, 7.5, 17 |

The sides of a binned class stay inside the kit's model bins, which are read from the corner's model files before any deck is written. The MOS three-plate solve uses 10, 15 and 20 µm because these plates share one model bin (L from 8 to 20.2 µm), the bin of the 1.5 pF gates. The MIM solve uses 1, 10 and 20 µm, the plates of "Lab 02: How big is a picofarad?", Part 2.

## cap_mim_m3_1 ladder at tt_025C_1v80

| side (µm) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |
|---:|---:|---:|---:|---:|
| 1 | 2.645000 | 0.00e+00 | 2.645000 | -1.15e-14 |
| 2 | 9.245000 | 0.00e+00 | 9.245000 | -1.78e-15 |
| 5 | 53.045000 | 0.00e+00 | 53.045000 | +1.42e-14 |
| 10 | 206.045000 | 0.00e+00 | 206.045000 | +2.84e-14 |
| 20 | 812.045000 | 0.00e+00 | 812.045000 | -1.14e-13 |
| 30 | 1818.045000 | 0.00e+00 | 1818.045000 | -2.27e-13 |

The residual is the measured value less the least-squares fit.

## cap_mim_m3_1 fit

C = area·s² + edge·s + const is fitted by least squares over the 6 plates, and the three-plate solve through the 1, 10 and 20 µm plates is printed beside it.

| term | least squares | standard error | three-plate solve |
|---|---:|---:|---:|
| area (fF/µm²) | 2.000000 | 7.64e-16 | 2.000000 |
| edge (fF/µm) | 0.600000 | 2.38e-14 | 0.600000 |
| const (fF) | 0.045000 | 1.19e-13 | 0.045000 |

## cap_mim_m3_2 ladder at tt_025C_1v80

| side (µm) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |
|---:|---:|---:|---:|---:|
| 1 | 2.645000 | 0.00e+00 | 2.645000 | -1.15e-14 |
| 2 | 9.245000 | 0.00e+00 | 9.245000 | -1.78e-15 |
| 5 | 53.045000 | 0.00e+00 | 53.045000 | +1.42e-14 |
| 10 | 206.045000 | 0.00e+00 | 206.045000 | +2.84e-14 |
| 20 | 812.045000 | 0.00e+00 | 812.045000 | -1.14e-13 |
| 30 | 1818.045000 | 0.00e+00 | 1818.045000 | -2.27e-13 |

The residual is the measured value less the least-squares fit.

## cap_mim_m3_2 fit

C = area·s² + edge·s + const is fitted by least squares over the 6 plates, and the three-plate solve through the 1, 10 and 20 µm plates is printed beside it.

| term | least squares | standard error | three-plate solve |
|---|---:|---:|---:|
| area (fF/µm²) | 2.000000 | 7.64e-16 | 2.000000 |
| edge (fF/µm) | 0.600000 | 2.38e-14 | 0.600000 |
| const (fF) | 0.045000 | 1.19e-13 | 0.045000 |

## nfet_gate ladder at tt_025C_1v80

| side (µm) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |
|---:|---:|---:|---:|---:|
| 1 | 8.152713 | 1.91e-06 | 8.162709 | -1.00e-02 |
| 2 | 32.038695 | 3.42e-06 | 32.031405 | +7.29e-03 |
| 5 | 197.781613 | 8.05e-06 | 197.774080 | +7.53e-03 |
| 10 | 787.796963 | 1.58e-05 | 787.800501 | -3.54e-03 |
| 15 | 1770.058922 | 2.35e-05 | 1770.062705 | -3.78e-03 |
| 20 | 3144.563188 | 3.12e-05 | 3144.560694 | +2.49e-03 |

The residual is the measured value less the least-squares fit.

## nfet_gate fit

C = area·s² + edge·s + const is fitted by least squares over the 6 plates, and the three-plate solve through the 10, 15 and 20 µm plates is printed beside it.

| term | least squares | standard error | three-plate solve |
|---|---:|---:|---:|
| area (fF/µm²) | 7.844716 | 1.05e-04 | 7.844846 |
| edge (fF/µm) | 0.334549 | 2.20e-03 | 0.331238 |
| const (fF) | -0.016556 | 8.22e-03 | -0.000031 |

## pfet_gate ladder at tt_025C_1v80

| side (µm) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |
|---:|---:|---:|---:|---:|
| 1 | 7.991856 | 1.21e-06 | 7.863913 | +1.28e-01 |
| 2 | 31.632276 | 4.88e-06 | 31.897618 | -2.65e-01 |
| 5 | 199.646625 | 3.11e-05 | 199.446091 | +2.01e-01 |
| 10 | 796.810947 | 1.25e-04 | 796.851408 | -4.05e-02 |
| 15 | 1791.902418 | 2.80e-04 | 1791.954052 | -5.16e-02 |
| 20 | 3184.782981 | 4.99e-04 | 3184.754022 | +2.90e-02 |

The residual is the measured value less the least-squares fit.

## pfet_gate fit

C = area·s² + edge·s + const is fitted by least squares over the 6 plates, and the three-plate solve through the 10, 15 and 20 µm plates is printed beside it.

| term | least squares | standard error | three-plate solve |
|---|---:|---:|---:|
| area (fF/µm²) | 7.953947 | 2.45e-03 | 7.955782 |
| edge (fF/µm) | 0.171865 | 5.13e-02 | 0.123749 |
| const (fF) | -0.261899 | 1.92e-01 | -0.004723 |

## Fits and cards at every corner

Each class's ladder at each corner, fitted by least squares as area·s² + edge·s + const (fF, s in µm), beside the terms of the card that the device loads where the kit gives one. The width bias is the side that the card takes off the drawn one, d = (4·cp − edge)/(2·area) with cp the card's perimeter density (`caps::card_bias`); a negative d widens the plate. The second estimate uses the fit alone, area·d² + edge·d + const = 0, and where its discriminant lies within 3 standard deviations of zero (propagated from the fit's covariance) the double root −edge/(2·area) is given. The edge share is the edge term's part of the class's first sized plate.

| corner | class | area (fF/µm²) | edge (fF/µm) | const (fF) | width bias (µm) | d from the fit alone (µm) | edge share | card: area | card: edge | card: const |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | cap_mim_m3_1 | 2.000000 | 0.600000 | +0.04500 | -0.150000 | -0.150000 (double root) | 9.037 % | 2.000000 | 0.600000 | +0.04500 |
| tt_025C_1v80 | cap_mim_m3_2 | 2.000000 | 0.600000 | +0.04500 | -0.150000 | -0.150000 (double root) | 1.089 % | 2.000000 | 0.600000 | +0.04500 |
| tt_025C_1v80 | nfet_gate | 7.844716 | 0.334549 | -0.01656 | - | - | 0.308 % | - | - | - |
| tt_025C_1v80 | pfet_gate | 7.953947 | 0.171865 | -0.26190 | - | - | 0.157 % | - | - | - |

| corner | class | card | C of a square of side s (fF) |
|---|---|---|---|
| tt_025C_1v80 | cap_mim_m3_1 | `libs.tech/combined/continuous/models_capacitors.spice`, line 101 | 2·(s + 0.15)² |
| tt_025C_1v80 | cap_mim_m3_2 | `libs.tech/combined/continuous/models_capacitors.spice`, line 115 | 2·(s + 0.15)² |

## Ratios to tt_025C_1v80

Each term of a fit at another corner, as a ratio to the same term at tt_025C_1v80, stands beside the ratio of the card's terms, and each fit's constant beside the card's own. A ratio passes within 0.5 % of the card's, and the constant within 0.01 fF of the card's.

| corner | class | term | measured | card | error | bound | result |
|---|---|---|---:|---:|---:|---:|---|
| tt_025C_1v80 | cap_mim_m3_1 | const | +0.04500 fF | 0.045 | +0.00000 fF | 0.010 fF | pass |
| tt_025C_1v80 | cap_mim_m3_2 | const | +0.04500 fF | 0.045 | +0.00000 fF | 0.010 fF | pass |

## Sized plates at tt_025C_1v80

Each plate is sized by inverting the least-squares fit of its class (positive root) and simulated again. It must land within 0.1 % of its target. The energy is C·VDD² at 1.8 V.

| plate | use | class | target (fF) | side (µm) | simulated (fF) | Re(I)/Im(I) | error | C·VDD² (fJ) | energy change (fJ) | result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| accrue_bitcap_buf | sized netlist | cap_mim_m3_1 | 20.000000 | 3.01227766 | 20.000000 | 0.00e+00 | -1.06e-08 % | 64.8000 | -6.9e-09 | pass |
| accrue_sample_mim | sized netlist | cap_mim_m3_1 | 1500.000000 | 27.23612788 | 1500.000001 | 0.00e+00 | +3.46e-08 % | 4860.0000 | +1.68e-06 | pass |
| accrue_sample_pmos | sized netlist at 0.9 V | pfet_gate | 1500.000000 | 13.72304752 | 1499.942484 | 2.35e-04 | -0.00383 % | 4859.8136 | -0.186 | pass |
| cap_mim_m3_2 | sizing check | cap_mim_m3_2 | 1500.000000 | 27.23612788 | 1500.000001 | 0.00e+00 | +3.46e-08 % | 4860.0000 | +1.68e-06 | pass |
| nfet_gate | sizing check at 1.8 V | nfet_gate | 1500.000000 | 13.80669488 | 1499.995683 | 2.16e-05 | -0.000288 % | 4859.9860 | -0.014 | pass |

## Drawn plates at every corner

Each plate as drawn (a cell's from its sized netlist) is simulated at every corner, a hold plate at its rows' bias at 1 kHz and any other by the ladder's AC bench, and compared with its card's value for the drawn side where its class has a card (area·s² + edge·s + const, times the card's temperature terms where it has them). Every such plate must be within 0.1 % of its card. At tt_025C_1v80 the target error is the plate's against its target.

| plate | class | side (µm) | corner | temperature (°C) | simulated (fF) | card (fF) | error | target error | result |
|---|---|---:|---|---:|---:|---:|---:|---:|---|
| accrue_bitcap_buf | cap_mim_m3_1 | 3.012278 | tt_025C_1v80 | 25 | 20.0000 | 20.0000 | -0.0000 % | -0.0000 % | pass |
| accrue_sample_mim | cap_mim_m3_1 | 27.236128 | tt_025C_1v80 | 25 | 1500.0000 | 1500.0000 | -0.0000 % | +0.0000 % | pass |
| accrue_sample_pmos | pfet_gate | 13.723048 | tt_025C_1v80 | 25 | 1499.9425 | - | - | -0.0038 % | no card |
| cap_mim_m3_2 | cap_mim_m3_2 | 27.236128 | tt_025C_1v80 | 25 | 1500.0000 | 1500.0000 | +0.0000 % | +0.0000 % | pass |
| nfet_gate | nfet_gate | 13.806695 | tt_025C_1v80 | 25 | 1499.9957 | - | - | -0.0003 % | no card |

## Fit playback

Each least-squares fit is played back in ngspice as an ideal capacitor, C = area·s² + edge·s + const, beside the device at sides that the fit never saw, in one session and by the same AC method. The played value must be within 0.1 % of the device. The fit's own value, computed here, stands beside it.

| corner | class | side (µm) | device (fF) | Re(I)/Im(I) | fit (fF) | played fit (fF) | error of the fit | error as played | result |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt_025C_1v80 | cap_mim_m3_1 | 3 | 19.845000 | 0.00e+00 | 19.845000 | 19.845000 | +0.00000 % | +0.0000 % | pass |
| tt_025C_1v80 | cap_mim_m3_1 | 7.5 | 117.045000 | 0.00e+00 | 117.045000 | 117.045000 | -0.00000 % | +0.0000 % | pass |
| tt_025C_1v80 | cap_mim_m3_1 | 25 | 1265.045000 | 0.00e+00 | 1265.045000 | 1265.045000 | +0.00000 % | +0.0000 % | pass |
| tt_025C_1v80 | cap_mim_m3_2 | 3 | 19.845000 | 0.00e+00 | 19.845000 | 19.845000 | +0.00000 % | +0.0000 % | pass |
| tt_025C_1v80 | cap_mim_m3_2 | 7.5 | 117.045000 | 0.00e+00 | 117.045000 | 117.045000 | -0.00000 % | +0.0000 % | pass |
| tt_025C_1v80 | cap_mim_m3_2 | 25 | 1265.045000 | 0.00e+00 | 1265.045000 | 1265.045000 | +0.00000 % | +0.0000 % | pass |
| tt_025C_1v80 | nfet_gate | 3 | 71.601076 | 4.96e-06 | 71.589532 | 71.589532 | -0.01612 % | -0.0161 % | pass |
| tt_025C_1v80 | nfet_gate | 7.5 | 443.757397 | 1.19e-05 | 443.757818 | 443.757818 | +0.00009 % | +0.0001 % | pass |
| tt_025C_1v80 | nfet_gate | 17 | 2272.791551 | 2.65e-05 | 2272.793606 | 2272.793606 | +0.00009 % | +0.0001 % | pass |
| tt_025C_1v80 | pfet_gate | 3 | 71.372658 | 1.11e-05 | 71.839216 | 71.839216 | +0.65369 % | +0.6537 % | miss |
| tt_025C_1v80 | pfet_gate | 7.5 | 448.436175 | 7.00e-05 | 448.436584 | 448.436584 | +0.00009 % | +0.0001 % | pass |
| tt_025C_1v80 | pfet_gate | 17 | 2301.319972 | 3.60e-04 | 2301.350360 | 2301.350360 | +0.00132 % | +0.0013 % | pass |

The largest miss is pfet_gate at 3 µm at tt_025C_1v80, +0.6537 %.

## MOS C-V

These figures were made by `tclsh bin/accrue caps --corner tt_025C_1v80 -j 8` on commit 9b1ea8c, with ngspice-45 on the kit's models at tt_025C_1v80 (25 °C).
Each gate is a 10 × 10 µm square with the gate on the driven node and source, drain and body (or well) on ground.
C = |I|/(2πf) with 1 V AC at 1 MHz on top of the gate bias, and Re(I)/Im(I) is printed beside it.
Each class runs in one session, and the model's toxe and epsrox are read back by `showmod` on the instance in that session.

![C-V curves at tt_025C_1v80](cv_tt_025C_1v80.svg)

| gate (V) | nfet_01v8 C (fF) | Re(I)/Im(I) | pfet_01v8 C (fF) | Re(I)/Im(I) |
|---:|---:|---:|---:|---:|
| 0.0 | 220.4190 | 2.66e-05 | 332.9731 | 5.17e-05 |
| 0.1 | 228.9155 | 2.10e-05 | 454.0369 | 7.07e-05 |
| 0.2 | 266.0426 | 1.41e-05 | 621.8060 | 9.71e-05 |
| 0.3 | 346.1324 | 9.11e-06 | 689.9654 | 1.08e-04 |
| 0.4 | 460.0306 | 8.40e-06 | 714.0679 | 1.12e-04 |
| 0.5 | 571.4731 | 1.02e-05 | 735.4097 | 1.15e-04 |
| 0.6 | 652.9696 | 1.21e-05 | 754.1903 | 1.18e-04 |
| 0.7 | 703.0438 | 1.34e-05 | 770.5649 | 1.20e-04 |
| 0.8 | 731.8359 | 1.42e-05 | 784.7097 | 1.23e-04 |
| 0.9 | 748.5911 | 1.47e-05 | 796.8109 | 1.25e-04 |
| 1.0 | 758.9571 | 1.50e-05 | 807.0582 | 1.26e-04 |
| 1.1 | 765.9316 | 1.52e-05 | 815.6390 | 1.28e-04 |
| 1.2 | 771.0344 | 1.53e-05 | 822.7350 | 1.29e-04 |
| 1.3 | 775.0358 | 1.54e-05 | 828.5190 | 1.30e-04 |
| 1.4 | 778.3373 | 1.55e-05 | 833.1530 | 1.30e-04 |
| 1.5 | 781.1582 | 1.56e-05 | 836.7869 | 1.31e-04 |
| 1.6 | 783.6264 | 1.57e-05 | 839.5578 | 1.31e-04 |
| 1.7 | 785.8216 | 1.57e-05 | 841.5900 | 1.32e-04 |
| 1.8 | 787.7970 | 1.58e-05 | 842.9952 | 1.32e-04 |

Cox = ε0·epsrox/toxe, and the plateau is C at 1.8 V as a share of Cox·A over the drawn gate.

| class | toxe (nm) | epsrox | Cox (fF/µm²) | Cox·A (fF) | C at 1.8 V (fF) | share of Cox·A |
|---|---:|---:|---:|---:|---:|---:|
| nfet_01v8 | 4.1480 | 3.9 | 8.3248 | 832.48 | 787.7970 | 94.63 % |
| pfet_01v8 | 4.2300 | 3.9 | 8.1634 | 816.34 | 842.9952 | 103.26 % |

## Hold plates

The rows come from "Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)", What the Grader Measures.
C = −Im(I)/(2πf) with 1 V AC at 1 kHz on top, the bottom at 0 V and the top biased at 13 levels from 0.3 V to 1.5 V in one session a plate.
C at 0.9 V must lie within 3 % of 1 pF, and (largest C − smallest C) / C at 0.9 V must be at most 1 %.
Only the plates that the kit marks as judged are held to both rows. The others are reported, because a MOS gate follows its bias and is not expected to meet the variation row.

The MIM, sized plate is sized from the cap_mim_m3_1 ladder at 0 V (sides 1, 2, 5, 10, 20, 30 µm, 1 MHz, |I|), fitted as area·s² + edge·s + const (area 2.000000 fF/µm², edge 0.600000 fF/µm, const 0.045000 fF), to a side of 27.23612788 µm.
The pfet_01v8 gate, sized plate is sized from the pfet_gate ladder at 0.9 V (sides 1, 2, 5, 10, 15, 20 µm, 1 MHz, |I|), fitted as area·s² + edge·s + const (area 7.953947 fF/µm², edge 0.171865 fF/µm, const -0.261899 fF), to a side of 13.72304752 µm.

| pfet_gate ladder side (µm) | C at 0.9 V (fF) | residual (fF) |
|---:|---:|---:|
| 1 | 7.9919 | +0.1279 |
| 2 | 31.6323 | -0.2653 |
| 5 | 199.6466 | +0.2005 |
| 10 | 796.8109 | -0.0405 |
| 15 | 1791.9024 | -0.0516 |
| 20 | 3184.7830 | +0.0290 |

| plate | side (µm) | C at 0.9 V (fF) | error | smallest (fF) | largest (fF) | variation | C row | variation row |
|---|---:|---:|---:|---:|---:|---:|---|---|
| MIM, sized | 27.23612788 | 1500.0000 | +0.000 % | 1500.0000 | 1500.0000 | 0.0000 % | pass | pass |
| pfet_01v8 gate, sized | 13.72304752 | 1499.9425 | -0.004 % | 1299.3355 | 1574.9983 | 18.3782 % | inside, reported | outside, reported |
| pfet_01v8 gate, exercise's Example 3 | 13.8 | 1516.8021 | +1.120 % | 1313.9451 | 1592.6986 | 18.3777 % | inside, reported | outside, reported |

| top (V) | MIM, sized (fF) | pfet_01v8 gate, sized (fF) | pfet_01v8 gate, exercise's Example 3 (fF) |
|---:|---:|---:|---:|
| 0.3 | 1500.0000 | 1299.3355 | 1313.9451 |
| 0.4 | 1500.0000 | 1344.4521 | 1359.5681 |
| 0.5 | 1500.0000 | 1384.5677 | 1400.1336 |
| 0.6 | 1500.0000 | 1419.8639 | 1435.8257 |
| 0.7 | 1500.0000 | 1450.6337 | 1466.9405 |
| 0.8 | 1500.0000 | 1477.2095 | 1493.8143 |
| 0.9 | 1500.0000 | 1499.9425 | 1516.8021 |
| 1.0 | 1500.0000 | 1519.1896 | 1536.2650 |
| 1.1 | 1500.0000 | 1535.3040 | 1552.5598 |
| 1.2 | 1500.0000 | 1548.6273 | 1566.0324 |
| 1.3 | 1500.0000 | 1559.4848 | 1577.0115 |
| 1.4 | 1500.0000 | 1568.1812 | 1585.8052 |
| 1.5 | 1500.0000 | 1574.9983 | 1592.6986 |

## C-V playback

Each C-V table is played back in ngspice as an ideal capacitor, whose value is the table interpolated at a bias that the table never saw, against the device at that bias.
Both are measured in one session by the same AC method as the C-V runs, and the ideal element must land within 0.1 % of the device.
The table is interpolated by a not-a-knot cubic spline through its 19 points. The curves are smooth, so a cubic gains two orders of accuracy over a straight line, and the not-a-knot ends avoid the zero curvature that a natural spline forces at 0 V and 1.8 V, where the curves still bend.

| class | bias (V) | device (fF) | table (fF) | ideal in ngspice (fF) | error | result |
|---|---:|---:|---:|---:|---:|---|
| nfet_01v8 | 0.05 | 222.1504 | 222.2527 | 222.2527 | +0.0460 % | pass |
| nfet_01v8 | 0.35 | 400.8202 | 400.8778 | 400.8778 | +0.0144 % | pass |
| nfet_01v8 | 0.45 | 518.4198 | 518.2700 | 518.2700 | -0.0289 % | pass |
| nfet_01v8 | 0.55 | 616.5560 | 616.5032 | 616.5032 | -0.0086 % | pass |
| nfet_01v8 | 0.65 | 681.3656 | 681.3746 | 681.3746 | +0.0013 % | pass |
| nfet_01v8 | 0.95 | 754.3391 | 754.3437 | 754.3437 | +0.0006 % | pass |
| nfet_01v8 | 1.45 | 779.7983 | 779.7985 | 779.7985 | +0.0000 % | pass |
| nfet_01v8 | 1.75 | 786.8341 | 786.8337 | 786.8337 | -0.0000 % | pass |
| pfet_01v8 | 0.05 | 383.4928 | 375.1269 | 375.1269 | -2.1815 % | miss |
| pfet_01v8 | 0.35 | 702.4010 | 703.5489 | 703.5489 | +0.1634 % | miss |
| pfet_01v8 | 0.45 | 725.0672 | 724.7560 | 724.7560 | -0.0429 % | pass |
| pfet_01v8 | 0.55 | 745.1111 | 745.1944 | 745.1944 | +0.0112 % | pass |
| pfet_01v8 | 0.65 | 762.6677 | 762.6453 | 762.6453 | -0.0029 % | pass |
| pfet_01v8 | 0.95 | 802.1545 | 802.1549 | 802.1549 | +0.0001 % | pass |
| pfet_01v8 | 1.45 | 835.0861 | 835.0861 | 835.0861 | +0.0000 % | pass |
| pfet_01v8 | 1.75 | 842.3645 | 842.3642 | 842.3642 | -0.0000 % | pass |

These playback points miss the 0.1 % limit with the 100 mV table:

- pfet_01v8 at 0.05 V misses by -2.1815 %
- pfet_01v8 at 0.35 V misses by +0.1634 %

## Width bias on both model decks

The edge term of a MIM fit gives the width d that the card takes off the drawn side s (the card computes with s − d), d = (4·cp − edge)/(2·area), with cp the perimeter density of the card that the device loads. This is the reported figure, and the documents read the edge term with cpmimc instead. The second estimate uses the fit alone: area·d² + edge·d + const = 0. Where its discriminant lies within 3 standard deviations of zero (propagated from the fit's covariance), the double root −edge/(2·area) is given.

| deck | class | cp of the card | d from cp (nm) | d from cpmimc (nm) | discriminant | spread | d from the fit alone (nm) | card's own bias (nm) |
|---|---|---|---:|---:|---:|---:|---:|---:|
| combined | cap_mim_m3_1 | none (0) | -150.000 | 40.000 | -1.730e-13 | 2.9e-12 | -150.000 (double root) | -150.000 (sw_cap_mim_dw) |
| combined | cap_mim_m3_2 | none (0) | -150.000 | 40.000 | -1.730e-13 | 2.9e-12 | -150.000 (double root) | -150.000 (sw_cap_mim_dw) |
| ngspice | cap_mim_m3_1 | cpmimc = 0.19 fF/µm | 25.000 | 25.000 | 5.776e-01 | 5.2e-10 | 25.000 | 25.000 (m3_dw + tol_m3) |
| ngspice | cap_mim_m3_2 | cpmimc = 0.19 fF/µm | 25.000 | 25.000 | 5.776e-01 | 5.0e-10 | 25.000 | 25.000 (m4_dw + tol_m4) |

A positive d narrows the plate. The combined card has no perimeter term and widens the side by sw_cap_mim_dw (0.15 µm), so its edge term is 4·area·0.15 µm with nothing of cpmimc in it. Read with cpmimc as the documents read it, that edge term gives a bias that no parameter of the combined card holds. The m3_2 card of the ngspice tree takes its perimeter density from cpmimc too, and its width bias from m4_dw and tol_m4.

## The documents' MIM figures

"Capacitors on a chip" (The MIM arithmetic) and "Lab 02: How big is a picofarad?" (Parts 1 and 2) print MIM figures made with `libs.tech/ngspice/sky130.lib.spice`, section tt. They are recomputed here on that deck and on the combined deck, which signoff and our Liberty use.

### Card values

| parameter | documents | combined | ngspice |
|---|---:|---:|---:|
| camimc (fF/µm²) | 2.00 | 2.00 (`libs.tech/combined/rescap/res_typical__cap_typical__lin.spice`, line 4) | 2.00 (`libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice`, line 7) |
| cpmimc (fF/µm) | 0.19 | 0.19 (`libs.tech/combined/rescap/res_typical__cap_typical__lin.spice`, line 5) | 0.19 (`libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice`, line 8) |
| m3_dw (µm) | -0.025 | -0.025 (`libs.tech/combined/continuous/models_resistors.spice`, line 100) | -0.025 (`libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice`, line 82) |

The documents' values come from "Capacitors on a chip", The MIM arithmetic. Both trees hold the same three values.

### Cards the MIM devices load

| deck | class | card | C of a square of side s (fF) |
|---|---|---|---|
| combined | cap_mim_m3_1 | `libs.tech/combined/continuous/models_capacitors.spice`, line 101 (sw_cap_mim_ca, sw_cap_mim_dw) | 2·(s + 0.15)² |
| combined | cap_mim_m3_2 | `libs.tech/combined/continuous/models_capacitors.spice`, line 115 (sw_cap_mim_ca, sw_cap_mim_dw) | 2·(s + 0.15)² |
| ngspice | cap_mim_m3_1 | `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice`, line 16 (camimc, cpmimc, m3_dw, tol_m3) | 2·(s − 0.025)² + 4·0.19·(s − 0.025) |
| ngspice | cap_mim_m3_2 | `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_2.model.spice`, line 16 (camimc, cpmimc, m4_dw, tol_m4) | 2·(s − 0.025)² + 4·0.19·(s − 0.025) |

### MIM ladder on both decks

| side (µm) | documents (fF) | combined (fF) | ngspice (fF) | combined at 7 digits | ngspice at 7 digits |
|---:|---:|---:|---:|---|---|
| 1 | 2.642250 | 2.645000 | 2.642250 | differs | matches |
| 2 | 9.302250 | 9.245000 | 9.302250 | differs | matches |
| 5 | 53.28225 | 53.045000 | 53.282250 | differs | matches |
| 10 | 206.5822 | 206.045000 | 206.582250 | differs | matches |
| 20 | 813.1822 | 812.045000 | 813.182250 | differs | matches |
| 30 | 1819.782 | 1818.045000 | 1819.782250 | differs | matches |

The documents' ladder is block A of "Lab 02: How big is a picofarad?", Part 1 (1 to 20 µm), and the 30 µm plate of "Capacitors on a chip", The MIM arithmetic. Each of our values is rounded to seven significant digits, as ngspice prints by default, before it is compared.

### Figures

| figure | documents | combined, cap_mim_m3_1 | ngspice, cap_mim_m3_1 |
|---|---:|---:|---:|
| 30 × 30 µm plate by the documents' arithmetic from camimc, cpmimc and m3_dw (fF) | 1819.782 | 1819.782 | 1819.782 |
| 30 × 30 µm plate from the card's formula (fF) | 1819.782 | 1818.045 | 1819.782 |
| 30 × 30 µm plate simulated (fF) | 1819.782 | 1818.045 | 1819.782 |
| three-term fit, area (1, 10 and 20 µm at 7 digits) | 2.000000 | 2.000000 | 2.000000 |
| three-term fit, edge (1, 10 and 20 µm at 7 digits) | 0.659991 | 0.600000 | 0.659991 |
| three-term fit, const (1, 10 and 20 µm at 7 digits) | -0.017742 | 0.045000 | -0.017742 |
| etch bias from the edge term with cpmimc (nm) | 25.00 | 40.00 | 25.00 |
| constant term that the bias predicts (fF) | -0.017751 | -0.027200 | -0.017751 |

The 30 µm plate is printed in "Capacitors on a chip", The MIM arithmetic, and the fit, the etch bias and the predicted constant in "Lab 02: How big is a picofarad?", Part 2. The documents' fit is the three-plate solve through values printed at seven significant digits, so the same rounding is applied here.

- On the combined deck the documents' figures do not reproduce. The 30 µm plate is 1818.045 fF against 1819.782 fF, the three-term fit is 2.000000, 0.600000, 0.045000 against 2.000000, 0.659991, -0.017742, and the edge term read with cpmimc gives 40.00 nm of etch bias against 25.00 nm.
- On the ngspice deck the 30 µm plate and the three-term fit reproduce the documents' figures to every printed digit.

## The documents' MOS figures

The documents ran the same 10 × 10 µm nfet_01v8 on their own bench and do not state its temperature.
We repeat the nfet C-V at 27 °C, ngspice's default, beside the corner's 25 °C, and compare both with the documents' figures.

| figure | ours at 25 °C | ours at 27 °C | documents | difference at 25 °C | difference at 27 °C | source |
|---|---:|---:|---:|---:|---:|---|
| C at 0 V | 220.4190 fF | 220.7181 fF | 220.7182 fF | -0.136 % | -0.000 % | "Capacitors on a chip", MOS capacitance and gate voltage |
| C at 1.8 V | 787.7970 fF | 787.6883 fF | 787.6883 fF | +0.014 % | +0.000 % | "Lab 02: How big is a picofarad?", Part 5 |
| toxe | 4.1480 nm | 4.1480 nm | 4.148 nm | +0.000 % | +0.000 % | "Capacitors on a chip", MOS capacitance and gate voltage |
| Cox | 8.3248 fF/µm² | 8.3248 fF/µm² | 8.3247 fF/µm² | +0.001 % | +0.001 % | "Capacitors on a chip", MOS capacitance and gate voltage |
| Cox·A | 832.4815 fF | 832.4815 fF | 832.46 fF | +0.003 % | +0.003 % | "Capacitors on a chip", MOS capacitance and gate voltage |
| plateau share | 94.6324 % | 94.6193 % | 94.6 % | +0.03 points | +0.02 points | "Capacitors on a chip", MOS capacitance and gate voltage |

At 27 °C both capacitances agree with the documents' figures within one unit of their last printed digit, so the differences at 25 °C come from the temperature.

The exercise's grader ran tt at 27 °C on ngspice 42, and our corner is tt_025C_1v80 at 25 °C on ngspice-45.
Example 3 is therefore run at both temperatures, and only the corner's run stands in the hold-plate table.

| Example 3, W = L = 13.8 µm | ours at 25 °C | ours at 27 °C | exercise (tt, 27 °C) | difference at 25 °C | difference at 27 °C |
|---|---:|---:|---:|---:|---:|
| C at 0.9 V | 1516.80 fF | 1516.17 fF | 1516 fF | +0.053 % | +0.011 % |
| variation 0.3 to 1.5 V | 18.38 % | 18.52 % | 18.52 % | -0.14 points | -0.00 points |

At 27 °C both Example 3 figures agree with the exercise's within one unit of their last printed digit.

## Misses

- pfet_gate fit misses the device at 3 um at tt_025C_1v80 by +0.6537 %
