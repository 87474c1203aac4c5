# Timed paths at ff_100C_1v95

The chain is an input ramp into sky130_fd_sc_hd__buf_2 (u1), whose X drives A of accrue_bitcap_buf (u2), whose Y drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.1960 | 0.1941 | -0.95 % |
| c1_fall | fall | 0.07 | 7 | 0.1932 | 0.1932 | +0.01 % |
| c2_rise | rise | 0.07 | 150 | 0.6600 | 0.6578 | -0.34 % |
| c2_fall | fall | 0.07 | 150 | 0.3936 | 0.3935 | -0.02 % |
| c3_rise | rise | 0.9 | 150 | 0.6814 | 0.6801 | -0.20 % |
| c3_fall | fall | 0.9 | 150 | 0.5568 | 0.5565 | -0.05 % |

The worst error is -0.95 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner ff_100C_1v95` from commit 9448570.
