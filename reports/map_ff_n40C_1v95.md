# Yosys mapping at ff_n40C_1v95

Yosys maps `tests/cases/cdac_slice.v` (cdac_slice) with every written library.
Kit logic and flip-flops come from `sky130_fd_sc_hd__ff_n40C_1v95.lib` by `dfflibmap` and `abc`, and our library (`accrue_ff_n40C_1v95.lib`) is read with `-lib` only, so abc never uses our cells for logic.
`techmap` with `tests/cases/cdac_map.v` turns each three-state buffer into our sampling switch.
`insbuf` places accrue_bitcap_buf on each of the outputs bit_out.
The check fails on any warning or error in the log other than ABC's note that its network is combinational, on any internal cell left unmapped, and on a count of our cells other than expected.

| cell | count | library |
|---|---|---|
| accrue_bitcap_buf | 4 | ours |
| accrue_sample_mim | 1 | ours |
| sky130_fd_sc_hd__a21o_1 | 1 | kit |
| sky130_fd_sc_hd__a31o_1 | 2 | kit |
| sky130_fd_sc_hd__clkinv_1 | 1 | kit |
| sky130_fd_sc_hd__conb_1 | 1 | kit |
| sky130_fd_sc_hd__dfrtp_1 | 7 | kit |
| sky130_fd_sc_hd__dfstp_1 | 1 | kit |
| sky130_fd_sc_hd__nand2b_1 | 3 | kit |
| sky130_fd_sc_hd__nor2_1 | 2 | kit |
| sky130_fd_sc_hd__nor2b_1 | 2 | kit |
| sky130_fd_sc_hd__or2_0 | 1 | kit |

Made by `tclsh bin/accrue check map --corner ff_n40C_1v95` from commit 9448570.
