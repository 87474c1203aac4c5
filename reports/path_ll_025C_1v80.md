# Timed paths at ll_025C_1v80

The chain is an input ramp into sky130_fd_sc_hd__buf_2 (u1), whose X drives A of accrue_bitcap_buf (u2), whose Y drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.2242 | 0.2216 | -1.18 % |
| c1_fall | fall | 0.07 | 7 | 0.2476 | 0.2476 | +0.01 % |
| c2_rise | rise | 0.07 | 150 | 0.7518 | 0.7492 | -0.35 % |
| c2_fall | fall | 0.07 | 150 | 0.4805 | 0.4805 | +0.00 % |
| c3_rise | rise | 0.9 | 150 | 0.8518 | 0.8497 | -0.24 % |
| c3_fall | fall | 0.9 | 150 | 0.7485 | 0.7473 | -0.16 % |

The worst error is -1.18 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner ll_025C_1v80` from commit 9448570.
