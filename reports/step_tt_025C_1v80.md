# Time step at tt_025C_1v80

Written by `bin/accrue report step --corner tt_025C_1v80` on commit 5c9315c.
One point of sky130_fd_sc_hd__buf_2 (0.01 ns input transition, 0.5 fF) runs twice in decks/arc.sp: with the deck's step cap of 0.1 ns and with a 0.1 ps cap, both under the common options line `.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-15`.

| quantity | step cap 0.1 ns | step cap 0.1 ps | difference |
|---|---:|---:|---:|
| delay, output rising (ps) | 50.3351 | 50.3292 | +0.0059 |
| delay, output falling (ps) | 78.5002 | 78.5090 | -0.0088 |
| slew, output rising (ps) | 13.0558 | 13.0134 | +0.0424 |
| slew, output falling (ps) | 14.9535 | 14.9297 | +0.0238 |
| energy, output rising (fJ) | 8.2239 | 8.1853 | +0.0386 |
| energy, output falling (fJ) | 12.2415 | 12.2396 | +0.0019 |
