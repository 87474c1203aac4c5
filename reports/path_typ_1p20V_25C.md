# Timed paths at typ_1p20V_25C

The chain is an input ramp into sg13g2_buf_2 (u1), whose X drives A of sg13g2_inv_1 (u2), whose Y drives A of sg13g2_inv_1 (u3), whose Y drives A of accrue_sg13g2_bitcap_buf (u4), whose X drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top_sg13g2.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.2178 | 0.2155 | -1.05 % |
| c1_fall | fall | 0.07 | 7 | 0.2231 | 0.2230 | -0.04 % |
| c2_rise | rise | 0.07 | 150 | 0.4166 | 0.4138 | -0.67 % |
| c2_fall | fall | 0.07 | 150 | 0.3816 | 0.3817 | +0.01 % |
| c3_rise | rise | 0.9 | 150 | 0.5836 | 0.5825 | -0.19 % |
| c3_fall | fall | 0.9 | 150 | 0.5352 | 0.5354 | +0.02 % |

The worst error is -1.05 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner typ_1p20V_25C` from commit 9b1ea8c.
