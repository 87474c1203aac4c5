# Timed paths at capbcs_1p20V_25C

The chain is an input ramp into sg13g2_buf_2 (u1), whose X drives A of sg13g2_inv_1 (u2), whose Y drives A of sg13g2_inv_1 (u3), whose Y drives A of accrue_sg13g2_bitcap_buf (u4), whose X drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top_sg13g2.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.2151 | 0.2128 | -1.06 % |
| c1_fall | fall | 0.07 | 7 | 0.2208 | 0.2207 | -0.05 % |
| c2_rise | rise | 0.07 | 150 | 0.4139 | 0.4110 | -0.69 % |
| c2_fall | fall | 0.07 | 150 | 0.3796 | 0.3795 | -0.02 % |
| c3_rise | rise | 0.9 | 150 | 0.5809 | 0.5797 | -0.21 % |
| c3_fall | fall | 0.9 | 150 | 0.5331 | 0.5332 | +0.03 % |

The worst error is -1.06 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner capbcs_1p20V_25C` from commit 9b1ea8c.
