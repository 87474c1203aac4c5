# Yosys mapping at capwcs_1p20V_25C

Yosys maps `tests/cases/cdac_bits.v` (cdac_bits) with every written library.
Kit logic and flip-flops come from `sg13g2_stdcell_typ_1p20V_25C.lib` by `dfflibmap` and `abc`, and our library (`accrue_capwcs_1p20V_25C.lib`) is read with `-lib` only, so abc never uses our cells for logic.
`insbuf` places accrue_sg13g2_bitcap_buf on each of the outputs bit_out.
The check fails on any warning or error in the log other than ABC's note that its network is combinational, on any internal cell left unmapped, and on a count of our cells other than expected.

| cell | count | library |
|---|---|---|
| accrue_sg13g2_bitcap_buf | 4 | ours |
| sg13g2_a21o_1 | 3 | kit |
| sg13g2_dfrbpq_1 | 8 | kit |
| sg13g2_nand2b_1 | 4 | kit |
| sg13g2_nor2_1 | 2 | kit |
| sg13g2_nor2b_1 | 4 | kit |
| sg13g2_tiehi | 1 | kit |

Made by `tclsh bin/accrue check map --corner capwcs_1p20V_25C` from commit 9b1ea8c.
