# Capacitor sizing at tt_025C_1v80

This report was written by `bin/accrue caps` on commit 481a796.
Every value comes from our own ngspice runs on the combined sky130 models at tt_025C_1v80.
Each plate is a square on a 1 V AC source at 1 MHz, and C = |I|/(2πf).
Re(I)/Im(I) is printed beside each value because |I| equals 2πfC only while the plate has no loss.

## cap_mim_m3_1 ladder

| side (µm) | C (fF) | Re(I)/Im(I) | fit (fF) | residual (fF) |
|---:|---:|---:|---:|---:|
| 1 | 2.645000 | 0.00e+00 | 2.645000 | +3.24e-14 |
| 2 | 9.245000 | 0.00e+00 | 9.245000 | +2.49e-14 |
| 5 | 53.045000 | 0.00e+00 | 53.045000 | +1.42e-14 |
| 10 | 206.045000 | 0.00e+00 | 206.045000 | +0.00e+00 |
| 20 | 812.045000 | 0.00e+00 | 812.045000 | +0.00e+00 |
| 30 | 1818.045000 | 0.00e+00 | 1818.045000 | +0.00e+00 |

The residual is the measured value less the fitted one.

## cap_mim_m3_1 fit

We fit C = area·s² + edge·s + const by least squares over the 6 plates.
The three-plate solve uses the 1, 10 and 20 µm plates, the three that reproduce the three-term fit printed in "Lab 02: How big is a picofarad?", Part 2.

| term | least squares | standard error | three-plate solve |
|---|---:|---:|---:|
| area (fF/µm²) | 2.000000 | 1.29e-16 | 2.000000 |
| edge (fF/µm) | 0.600000 | 4.01e-15 | 0.600000 |
| const (fF) | 0.045000 | 2.01e-14 | 0.045000 |

## Sized plates

Each plate is sized by inverting the fit (positive root) and simulated again on its own. It must land within 0.1 % of its target.
The energy is C·VDD² at 1.8 V.

| cell | class | target (fF) | side (µm) | simulated (fF) | Re(I)/Im(I) | error | C·VDD² (fJ) | energy change (fJ) | result |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| accrue_bitcap_buf | cap_mim_m3_1 | 20.000000 | 3.01227766 | 20.000000 | 0.00e+00 | -1.07e-08 % | 64.8000 | -6.9e-09 | pass |
