# Independent energy run at tt_025C_1v80

Written by `bin/accrue check energy --corner tt_025C_1v80` on commit 79fe383.
Each unseen point runs in its own transient of decks/energy_ref.sp, whose supply and load currents are written by `wrdata` every 5 ps and integrated in Tcl by the trapezoid rule.
The leakage of each state comes from the library's own `when` strings, and the library value is interpolated at the point.
The points lie off the grid in both axes, in the first, a middle and the last interval of each axis.
The bound is the worse of 5 % or 2 fJ for energy and of 5 % or 2 ps for delay and slew.

| cell | table | points | worst error | its bound | within bound |
|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | rise_power | 9 | -0.411 fJ | 3.764 fJ | 9 of 9 |
| accrue_bitcap_buf | cell_rise | 9 | -5.751 ps | 13.199 ps | 9 of 9 |
| accrue_bitcap_buf | rise_transition | 9 | +0.495 ps | 6.211 ps | 9 of 9 |
| accrue_bitcap_buf | fall_power | 9 | +0.291 fJ | 2.000 fJ | 9 of 9 |
| accrue_bitcap_buf | cell_fall | 9 | -8.427 ps | 22.686 ps | 9 of 9 |
| accrue_bitcap_buf | fall_transition | 9 | +0.492 ps | 2.915 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | rise_power | 9 | -0.492 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | cell_rise | 9 | -1.473 ps | 6.643 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | rise_transition | 9 | +2.570 ps | 7.910 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | fall_power | 9 | +0.310 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | cell_fall | 9 | -2.974 ps | 14.484 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | fall_transition | 9 | -0.472 ps | 2.000 ps | 9 of 9 |

accrue_decap_nmos has no timing arcs and is not checked here.
