# Timed paths at capwcs_1p20V_25C

The chain is an input ramp into sg13g2_buf_2 (u1), whose X drives A of sg13g2_inv_1 (u2), whose Y drives A of sg13g2_inv_1 (u3), whose Y drives A of accrue_sg13g2_bitcap_buf (u4), whose X drives an external load.
We simulate the chain whole in ngspice (`decks/path.sp`) and time `tests/cases/path_top_sg13g2.v` with OpenSTA on the written Liberty, without wire load.
The input transition is the 20-80 % time of a straight ramp, and delays run from A at 50 % to Y at 50 %.
Every path must be within 10 % of ngspice.

| path | input edge | input transition (ns) | load (fF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|
| c1_rise | rise | 0.07 | 7 | 0.2205 | 0.2183 | -1.03 % |
| c1_fall | fall | 0.07 | 7 | 0.2254 | 0.2253 | -0.04 % |
| c2_rise | rise | 0.07 | 150 | 0.4191 | 0.4162 | -0.70 % |
| c2_fall | fall | 0.07 | 150 | 0.3837 | 0.3835 | -0.05 % |
| c3_rise | rise | 0.9 | 150 | 0.5872 | 0.5849 | -0.40 % |
| c3_fall | fall | 0.9 | 150 | 0.5374 | 0.5372 | -0.05 % |

The worst error is -1.03 % (c1_rise). No path misses the bound.

Made by `tclsh bin/accrue check path --corner capwcs_1p20V_25C` from commit 9b1ea8c.
