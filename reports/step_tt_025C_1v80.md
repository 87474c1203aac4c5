# Time step at tt_025C_1v80

Written by `bin/accrue report step --corner tt_025C_1v80` on commit 81959c1.
One point of sky130_fd_sc_hd__buf_2 (0.01 ns input transition, 0.5 fF) runs twice in decks/arc.sp: with the deck's step cap of 0.1 ns and with a 0.1 ps cap, both under the common options line `.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-15`.

| quantity | step cap 0.1 ns | step cap 0.1 ps | difference |
|---|---:|---:|---:|
| delay, output rising (ps) | 50.3355 | 50.3292 | +0.0063 |
| delay, output falling (ps) | 78.5010 | 78.5090 | -0.0080 |
| slew, output rising (ps) | 13.0529 | 13.0133 | +0.0396 |
| slew, output falling (ps) | 14.9482 | 14.9296 | +0.0185 |
| energy, output rising (fJ) | 8.1863 | 8.1853 | +0.0010 |
| energy, output falling (fJ) | 12.2406 | 12.2396 | +0.0010 |
