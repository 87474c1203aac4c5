# Timed paths at tt_025C_1v80

The chain is an input ramp into sky130_fd_sc_hd__buf_2 (u1), whose X drives A of accrue_bitcap_buf (u2), whose Y drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.2364 | 0.2337 | -1.15 % |
| c1_fall | fall | 0.07 | 7 | 0.2534 | 0.2535 | +0.02 % |
| c2_rise | rise | 0.07 | 150 | 0.7640 | 0.7614 | -0.34 % |
| c2_fall | fall | 0.07 | 150 | 0.4858 | 0.4857 | -0.01 % |
| c3_rise | rise | 0.9 | 150 | 0.8638 | 0.8618 | -0.23 % |
| c3_fall | fall | 0.9 | 150 | 0.7537 | 0.7525 | -0.16 % |

The worst error is -1.15 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner tt_025C_1v80` from commit 9b1ea8c.
