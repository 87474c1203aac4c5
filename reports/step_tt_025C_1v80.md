# Time step at tt_025C_1v80

Written by `bin/accrue report step --corner tt_025C_1v80` on commit 1780a70.
One point of sky130_fd_sc_hd__buf_2 (0.01 ns input transition, 0.5 fF) runs twice in decks/arc.sp: with the deck's step cap of 0.1 ns and with a 0.1 ps cap, both under the timing options line `.options reltol=1e-4 trtol=1 chgtol=1e-19 gmin=1e-15 abstol=1e-15`.

| quantity | step cap 0.1 ns | step cap 0.1 ps | difference |
|---|---:|---:|---:|
| delay, output rising (ps) | 50.3355 | 50.3292 | +0.0063 |
| delay, output falling (ps) | 78.5010 | 78.5090 | -0.0080 |
| slew, output rising (ps) | 13.0529 | 13.0133 | +0.0396 |
| slew, output falling (ps) | 14.9482 | 14.9296 | +0.0185 |
| energy, output rising (fJ) | 8.1863 | 8.1853 | +0.0010 |
| energy, output falling (fJ) | 12.2406 | 12.2396 | +0.0010 |

## Gear's method

accrue_sample_pmos is integrated by Gear's method at a step cap of 0.05 ns. One point of accrue_sample_mim (0.01 ns input transition, 0.5 fF outside its own 1501.45 fF) runs twice in decks/arc.sp under the timing options line `.options reltol=1e-4 trtol=1 chgtol=1e-19 gmin=1e-15 abstol=1e-15`: by the trapezoidal rule with the step cap of 0.1 ns, and by Gear with the step cap of 0.05 ns.

| quantity | trapezoidal, 0.1 ns | Gear, 0.05 ns | difference |
|---|---:|---:|---:|
| delay, output rising (ps) | 6279.5750 | 6279.5120 | +0.0630 |
| delay, output falling (ps) | 3016.1080 | 3016.0670 | +0.0410 |
| slew, output rising (ps) | 10583.1900 | 10583.0700 | +0.1200 |
| slew, output falling (ps) | 4098.2020 | 4097.8770 | +0.3250 |
| energy, output rising (fJ) | 20.5751 | 20.5913 | -0.0163 |
| energy, output falling (fJ) | 19.0988 | 19.0973 | +0.0015 |
