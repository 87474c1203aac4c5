# Timed paths at ss_100C_1v60

The chain is an input ramp into sky130_fd_sc_hd__buf_2 (u1), whose X drives A of accrue_bitcap_buf (u2), whose Y drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.3494 | 0.3455 | -1.13 % |
| c1_fall | fall | 0.07 | 7 | 0.3686 | 0.3677 | -0.23 % |
| c2_rise | rise | 0.07 | 150 | 1.0790 | 1.0750 | -0.37 % |
| c2_fall | fall | 0.07 | 150 | 0.7214 | 0.7203 | -0.15 % |
| c3_rise | rise | 0.9 | 150 | 1.3017 | 1.2915 | -0.78 % |
| c3_fall | fall | 0.9 | 150 | 1.0550 | 1.0453 | -0.92 % |

The worst error is -1.13 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner ss_100C_1v60` from commit 9448570.
