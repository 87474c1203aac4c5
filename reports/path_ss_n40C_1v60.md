# Timed paths at ss_n40C_1v60

The chain is an input ramp into sky130_fd_sc_hd__buf_2 (u1), whose X drives A of accrue_bitcap_buf (u2), whose Y drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.3964 | 0.3928 | -0.92 % |
| c1_fall | fall | 0.07 | 7 | 0.4343 | 0.4330 | -0.29 % |
| c2_rise | rise | 0.07 | 150 | 1.3975 | 1.3939 | -0.26 % |
| c2_fall | fall | 0.07 | 150 | 0.7276 | 0.7263 | -0.18 % |
| c3_rise | rise | 0.9 | 150 | 1.6763 | 1.6672 | -0.54 % |
| c3_fall | fall | 0.9 | 150 | 1.2132 | 1.2037 | -0.78 % |

The worst error is -0.92 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner ss_n40C_1v60` from commit 9448570.
