# Capacitor stage at typ_1p20V_25C, capbcs_1p20V_25C, capwcs_1p20V_25C

This report was written by `tclsh bin/accrue caps --corner typ_1p20V_25C --corner capbcs_1p20V_25C --corner capwcs_1p20V_25C` on commit 9b1ea8c.
Every value comes from our own ngspice-45 runs. The decks load the kit's models as signoff's decks for this kit do (`kits/sg13g2.tcl`).
Each device is a square of side s on a 1 V AC source at 1 MHz above its DC bias, and C = |I|/(2πf).
Re(I)/Im(I) is printed beside each value because |I| equals 2πfC only while the device has no loss.

## Device classes

| class | device | driven terminal | other terminal | DC bias (V) | model bins | ladder (µm) | three-plate solve (µm) | playback (µm) |
|---|---|---|---|---:|---|---|---|---|
| cap_cmim | cap_cmim | top plate (PLUS) | bottom plate (MINUS) | 0 | none | 2, 5, 10, 20, 30, 50, 75 | - | 3, 7.5, 25, 60 |

The sides of a binned class stay inside the kit's model bins, which are read from the corner's model files before any deck is written. cap_cmim takes w and l in metres, and the kit's DRC deck allows sides from 1.14 um and areas up to 5625 um2, so the ladder runs from 2 to 75 um and the unseen sides lie between its rungs.

## cap_cmim ladder at typ_1p20V_25C

| side (µm) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |
|---:|---:|---:|---:|---:|
| 2 | 6.319955 | 0.00e+00 | 6.319955 | +2.04e-09 |
| 5 | 38.299725 | 1.48e-08 | 38.299725 | +6.60e-10 |
| 10 | 151.598910 | 5.22e-08 | 151.598910 | -1.12e-09 |
| 20 | 603.195662 | 2.08e-07 | 603.195662 | -2.76e-09 |
| 30 | 1354.790256 | 4.68e-07 | 1354.790256 | -1.94e-09 |
| 50 | 3757.972972 | 1.30e-06 | 3757.972972 | +4.69e-09 |
| 75 | 8449.439231 | 2.92e-06 | 8449.439231 | -1.56e-09 |

The residual is the measured value less the least-squares fit.

## cap_cmim fit

C = area·s² + edge·s + const is fitted by least squares over the 7 plates.

| term | least squares | standard error |
|---|---:|---:|
| area (fF/µm²) | 1.499989 | 2.40e-12 |
| edge (fF/µm) | 0.159999 | 1.86e-10 |
| const (fF) | -0.000000 | 2.46e-09 |

## Fits and cards at every corner

Each class's ladder at each corner, fitted by least squares as area·s² + edge·s + const (fF, s in µm), beside the terms of the card that the device loads where the kit gives one. The width bias is the side that the card takes off the drawn one, d = (4·cp − edge)/(2·area) with cp the card's perimeter density (`caps::card_bias`); a negative d widens the plate. The second estimate uses the fit alone, area·d² + edge·d + const = 0, and where its discriminant lies within 3 standard deviations of zero (propagated from the fit's covariance) the double root −edge/(2·area) is given. The edge share is the edge term's part of the class's first sized plate.

| corner | class | area (fF/µm²) | edge (fF/µm) | const (fF) | width bias (µm) | d from the fit alone (µm) | edge share | card: area | card: edge | card: const |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typ_1p20V_25C | cap_cmim | 1.499989 | 0.159999 | -0.00000 | +0.000000 | +0.000000 | 2.879 % | 1.500000 | 0.160000 | +0.00000 |
| capbcs_1p20V_25C | cap_cmim | 1.349990 | 0.159999 | -0.00000 | +0.000000 | +0.000000 | 3.188 % | 1.350000 | 0.160000 | +0.00000 |
| capwcs_1p20V_25C | cap_cmim | 1.649988 | 0.159999 | -0.00000 | +0.000000 | +0.000000 | 2.624 % | 1.650000 | 0.160000 | +0.00000 |

| corner | class | card | C of a square of side s (fF) |
|---|---|---|---|
| typ_1p20V_25C | cap_cmim | cornerCAP.lib cap_typ, capacitors_mod.lib cmim_core | (1.5·s² + 4·0.04·s)·(1 + TC1·dT + TC2·dT²), TC1 = 3.6e-06, TC2 = 2e-09, dT from TNOM = 27 °C |
| capbcs_1p20V_25C | cap_cmim | cornerCAP.lib cap_bcs, capacitors_mod.lib cmim_core | (1.35·s² + 4·0.04·s)·(1 + TC1·dT + TC2·dT²), TC1 = 3.6e-06, TC2 = 2e-09, dT from TNOM = 27 °C |
| capwcs_1p20V_25C | cap_cmim | cornerCAP.lib cap_wcs, capacitors_mod.lib cmim_core | (1.65·s² + 4·0.04·s)·(1 + TC1·dT + TC2·dT²), TC1 = 3.6e-06, TC2 = 2e-09, dT from TNOM = 27 °C |

## Ratios to typ_1p20V_25C

Each term of a fit at another corner, as a ratio to the same term at typ_1p20V_25C, stands beside the ratio of the card's terms, and each fit's constant beside the card's own. A ratio passes within 0.5 % of the card's, and the constant within 0.01 fF of the card's.

| corner | class | term | measured | card | error | bound | result |
|---|---|---|---:|---:|---:|---:|---|
| typ_1p20V_25C | cap_cmim | const | -0.00000 fF | 0 | -0.00000 fF | 0.010 fF | pass |
| capbcs_1p20V_25C | cap_cmim | area | 0.900000 | 0.900000 | +0.0000 % | 0.50 % | pass |
| capbcs_1p20V_25C | cap_cmim | edge | 1.000000 | 1.000000 | -0.0000 % | 0.50 % | pass |
| capbcs_1p20V_25C | cap_cmim | const | -0.00000 fF | 0 | -0.00000 fF | 0.010 fF | pass |
| capwcs_1p20V_25C | cap_cmim | area | 1.100000 | 1.100000 | -0.0000 % | 0.50 % | pass |
| capwcs_1p20V_25C | cap_cmim | edge | 1.000000 | 1.000000 | +0.0000 % | 0.50 % | pass |
| capwcs_1p20V_25C | cap_cmim | const | -0.00000 fF | 0 | -0.00000 fF | 0.010 fF | pass |

## Sized plates at typ_1p20V_25C

Each plate is sized by inverting the least-squares fit of its class (positive root) and simulated again. It must land within 0.1 % of its target. The energy is C·VDD² at 1.2 V.

| plate | use | class | target (fF) | side (µm) | simulated (fF) | Re(I)/Im(I) | error | C·VDD² (fJ) | energy change (fJ) | result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| accrue_sg13g2_bitcap_buf | sized netlist | cap_cmim | 20.000000 | 3.598552983715871 | 20.000000 | 0.00e+00 | +2.19e-08 % | 28.8000 | +6.32e-09 | pass |
| hold | sizing check | cap_cmim | 1500.000000 | 31.569601958875527 | 1500.000000 | 5.18e-07 | +7e-09 % | 2160.0000 | +1.51e-07 | pass |

## Drawn plates at every corner

Each plate as drawn (a cell's from its sized netlist) is simulated at every corner, a hold plate at its rows' bias at 1 kHz and any other by the ladder's AC bench, and compared with its card's value for the drawn side where its class has a card (area·s² + edge·s + const, times the card's temperature terms where it has them). Every such plate must be within 0.1 % of its card. At typ_1p20V_25C the target error is the plate's against its target.

| plate | class | side (µm) | corner | temperature (°C) | simulated (fF) | card (fF) | error | target error | result |
|---|---|---:|---|---:|---:|---:|---:|---:|---|
| accrue_sg13g2_bitcap_buf | cap_cmim | 3.598553 | typ_1p20V_25C | 25 | 20.0000 | 20.0000 | +0.0000 % | +0.0000 % | pass |
| hold | cap_cmim | 31.569602 | typ_1p20V_25C | 25 | 1500.0000 | 1500.0000 | +0.0000 % | +0.0000 % | pass |
| accrue_sg13g2_bitcap_buf | cap_cmim | 3.598553 | typ_1p20V_25C | -40 | 19.9955 | 19.9955 | +0.0000 % | - | pass |
| accrue_sg13g2_bitcap_buf | cap_cmim | 3.598553 | typ_1p20V_25C | 125 | 20.0076 | 20.0076 | +0.0000 % | - | pass |
| accrue_sg13g2_bitcap_buf | cap_cmim | 3.598553 | capbcs_1p20V_25C | 25 | 18.0576 | 18.0576 | +0.0000 % | - | pass |
| hold | cap_cmim | 31.569602 | capbcs_1p20V_25C | 25 | 1350.5051 | 1350.5051 | +0.0000 % | - | pass |
| accrue_sg13g2_bitcap_buf | cap_cmim | 3.598553 | capwcs_1p20V_25C | 25 | 21.9424 | 21.9424 | +0.0000 % | - | pass |
| hold | cap_cmim | 31.569602 | capwcs_1p20V_25C | 25 | 1649.4949 | 1649.4949 | +0.0000 % | - | pass |

## Fit playback

Each least-squares fit is played back in ngspice as an ideal capacitor, C = area·s² + edge·s + const, beside the device at sides that the fit never saw, in one session and by the same AC method. The played value must be within 0.1 % of the device. The fit's own value, computed here, stands beside it.

| corner | class | side (µm) | device (fF) | Re(I)/Im(I) | fit (fF) | played fit (fF) | error of the fit | error as played | result |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| typ_1p20V_25C | cap_cmim | 3 | 13.979899 | 0.00e+00 | 13.979899 | 13.979899 | -0.00000 % | -0.0000 % | pass |
| typ_1p20V_25C | cap_cmim | 7.5 | 85.574385 | 2.64e-08 | 85.574385 | 85.574385 | +0.00000 % | +0.0000 % | pass |
| typ_1p20V_25C | cap_cmim | 25 | 941.493229 | 3.26e-07 | 941.493229 | 941.493229 | +0.00000 % | +0.0000 % | pass |
| typ_1p20V_25C | cap_cmim | 60 | 5409.561094 | 1.87e-06 | 5409.561094 | 5409.561094 | -0.00000 % | -0.0000 % | pass |
| capbcs_1p20V_25C | cap_cmim | 3 | 12.629909 | 0.00e+00 | 12.629909 | 12.629909 | -0.00000 % | -0.0000 % | pass |
| capbcs_1p20V_25C | cap_cmim | 7.5 | 77.136945 | 2.93e-08 | 77.136945 | 77.136945 | +0.00000 % | +0.0000 % | pass |
| capbcs_1p20V_25C | cap_cmim | 25 | 847.743903 | 2.93e-07 | 847.743903 | 847.743903 | +0.00000 % | +0.0000 % | pass |
| capbcs_1p20V_25C | cap_cmim | 60 | 4869.564978 | 1.68e-06 | 4869.564978 | 4869.564978 | -0.00000 % | -0.0000 % | pass |
| capwcs_1p20V_25C | cap_cmim | 3 | 15.329890 | 0.00e+00 | 15.329890 | 15.329890 | -0.00000 % | -0.0000 % | pass |
| capwcs_1p20V_25C | cap_cmim | 7.5 | 94.011824 | 3.01e-08 | 94.011824 | 94.011824 | +0.00000 % | +0.0000 % | pass |
| capwcs_1p20V_25C | cap_cmim | 25 | 1035.242554 | 3.58e-07 | 1035.242554 | 1035.242554 | +0.00000 % | +0.0000 % | pass |
| capwcs_1p20V_25C | cap_cmim | 60 | 5949.557210 | 2.06e-06 | 5949.557210 | 5949.557210 | -0.00000 % | -0.0000 % | pass |

The largest miss is cap_cmim at 3 µm at capwcs_1p20V_25C, -0.0000 %.

## Misses

Every sized plate, drawn plate, ratio and playback point is within its limit.
