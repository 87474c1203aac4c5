# Capacitor stage on cap_cmim

Written by `tclsh bin/accrue caps --corner typ_1p20V_25C --corner capbcs_1p20V_25C --corner capwcs_1p20V_25C` on commit d007396, from our own ngspice runs: each plate by its AC current at 1 MHz, as on sky130. The decks load the kit's models as signoff's decks for this kit do (`kits/`).

## Fits

A square ladder of 2, 5, 10, 20, 30, 50, 75 um at each corner, fitted by least squares as area·s² + edge·s + const (fF, s in um). The width bias is the side that the fit adds to the drawn one beside the card's own perimeter density, (4·CJSW − edge) / (2·area) as on sky130 (`caps::card_bias`); the edge share is the edge term's part of the bit plate at its drawn side.

| corner | area (fF/um²) | edge (fF/um) | const (fF) | width bias (um) | edge share of the bit plate | card: area | card: edge (4·CJSW) |
|---|---:|---:|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 1.499989 | 0.159999 | -0.00000 | +0.000000 | 2.879 % | 1.500000 | 0.160000 |
| capbcs_1p20V_25C | 1.349990 | 0.159999 | -0.00000 | +0.000000 | 3.188 % | 1.350000 | 0.160000 |
| capwcs_1p20V_25C | 1.649988 | 0.159999 | -0.00000 | +0.000000 | 2.624 % | 1.650000 | 0.160000 |

## Ratios to typ_1p20V_25C

The card takes only the area density from the cap section (CJ = cap_carea); the perimeter density CJSW stays, and the card has no constant term. Each measured ratio stands beside the card's; a ratio passes within 0.5 % of the card's, and the constant within 0.01 fF of 0.

| corner | term | measured | card | error | bound | result |
|---|---|---:|---:|---:|---:|---|
| typ_1p20V_25C | const | -0.00000 fF | 0 | -0.00000 fF | 0.010 fF | pass |
| capbcs_1p20V_25C | area | 0.900000 | 0.900000 | +0.0000 % | 0.50 % | pass |
| capbcs_1p20V_25C | edge | 1.000000 | 1.000000 | -0.0000 % | 0.50 % | pass |
| capbcs_1p20V_25C | const | -0.00000 fF | 0 | -0.00000 fF | 0.010 fF | pass |
| capwcs_1p20V_25C | area | 1.100000 | 1.100000 | -0.0000 % | 0.50 % | pass |
| capwcs_1p20V_25C | edge | 1.000000 | 1.000000 | +0.0000 % | 0.50 % | pass |
| capwcs_1p20V_25C | const | -0.00000 fF | 0 | -0.00000 fF | 0.010 fF | pass |

## Plates

Each plate is sized at typ_1p20V_25C from its fit, simulated at every corner, and compared with the card's own value for the drawn side (area·s² + 4·CJSW·s, times 1 + TC1·dT + TC2·dT² with dT from TNOM = 27 °C; TC1 = 3.6e-06, TC2 = 2e-09). At typ_1p20V_25C the plate must also meet its target within 0.1 %, and every plate the card within 0.1 %.

| plate | side (um) | corner | temperature (°C) | simulated (fF) | card (fF) | error | target error | result |
|---|---:|---|---:|---:|---:|---:|---:|---|
| bit | 3.598553 | typ_1p20V_25C | 25 | 20.0000 | 20.0000 | +0.0000 % | +0.0000 % | pass |
| hold | 31.569602 | typ_1p20V_25C | 25 | 1500.0000 | 1500.0000 | +0.0000 % | +0.0000 % | pass |
| bit | 3.598553 | capbcs_1p20V_25C | 25 | 18.0576 | 18.0576 | +0.0000 % | - | pass |
| hold | 31.569602 | capbcs_1p20V_25C | 25 | 1350.5051 | 1350.5051 | +0.0000 % | - | pass |
| bit | 3.598553 | capwcs_1p20V_25C | 25 | 21.9424 | 21.9424 | +0.0000 % | - | pass |
| hold | 31.569602 | capwcs_1p20V_25C | 25 | 1649.4949 | 1649.4949 | +0.0000 % | - | pass |
| bit | 3.598553 | typ_1p20V_25C | -40 | 19.9955 | 19.9955 | +0.0000 % | - | pass |
| bit | 3.598553 | typ_1p20V_25C | 125 | 20.0076 | 20.0076 | +0.0000 % | - | pass |

## Playback

The fit of each corner against the device at sides between the ladder's rungs, which the fit never saw; bound 0.1 %.

| corner | side (um) | device (fF) | fit (fF) | error | result |
|---|---:|---:|---:|---:|---|
| typ_1p20V_25C | 3 | 13.9799 | 13.9799 | -0.00000 % | pass |
| typ_1p20V_25C | 7.5 | 85.5744 | 85.5744 | +0.00000 % | pass |
| typ_1p20V_25C | 25 | 941.4932 | 941.4932 | +0.00000 % | pass |
| typ_1p20V_25C | 60 | 5409.5611 | 5409.5611 | -0.00000 % | pass |
| capbcs_1p20V_25C | 3 | 12.6299 | 12.6299 | -0.00000 % | pass |
| capbcs_1p20V_25C | 7.5 | 77.1369 | 77.1369 | +0.00000 % | pass |
| capbcs_1p20V_25C | 25 | 847.7439 | 847.7439 | +0.00000 % | pass |
| capbcs_1p20V_25C | 60 | 4869.5650 | 4869.5650 | -0.00000 % | pass |
| capwcs_1p20V_25C | 3 | 15.3299 | 15.3299 | -0.00000 % | pass |
| capwcs_1p20V_25C | 7.5 | 94.0118 | 94.0118 | +0.00000 % | pass |
| capwcs_1p20V_25C | 25 | 1035.2426 | 1035.2426 | +0.00000 % | pass |
| capwcs_1p20V_25C | 60 | 5949.5572 | 5949.5572 | -0.00000 % | pass |
