# Three-state disable delays at tt_025C_1v80

Written by `bin/accrue check disable --corner tt_025C_1v80` on commit d61f95e, from accrue_tt_025C_1v80.lib.
The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, and the delay runs from the enable pin at 50 % to the sense current falling to 10 % of its on value.
The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through 1, 2, 3, 4 units of resistance, the delay runs to Z's offset from that level falling to 10 %, and the delays are extrapolated to zero resistance.
One unit sets R·C on Z (its capacitance in the library plus the load) to 1.5 ps, within 1.0 and 25.0 Ω.
A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points.
Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value.
cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps.

| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.00000 | 33.483 | 33.499 | 33.484 | line | -0.001 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.12544 | 33.483 | 33.486 | 33.257 | quadratic | +0.226 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.15204 | 0.00000 | 68.074 | 68.729 | 68.742 | line | -0.668 | 3.437 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.15204 | 0.12544 | 68.074 | 68.719 | 68.958 | quadratic | -0.884 | 3.448 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.00000 | 69.653 | 70.281 | 70.259 | line | -0.606 | 3.513 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.12544 | 69.653 | 70.281 | 70.241 | quadratic | -0.589 | 3.512 | yes |
| accrue_sample_mim | cell_fall | 0.01241 | 0.00000 | 65.995 | 65.993 | 66.184 | quadratic | -0.189 | 3.309 | yes |
| accrue_sample_mim | cell_rise | 0.01241 | 0.00000 | 10.356 | 10.356 | 10.247 | quadratic | +0.110 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01241 | 0.50000 | 65.995 | 65.987 | 65.981 | quadratic | +0.014 | 3.299 | yes |
| accrue_sample_mim | cell_rise | 0.01241 | 0.50000 | 10.356 | 10.356 | 9.602 | quadratic | +0.754 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.06596 | 0.00000 | 89.666 | 89.640 | 89.740 | quadratic | -0.074 | 4.487 | yes |
| accrue_sample_mim | cell_rise | 0.06596 | 0.00000 | 14.551 | 13.948 | 13.818 | quadratic | +0.733 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.06596 | 0.50000 | 89.666 | 89.648 | 89.737 | quadratic | -0.071 | 4.487 | yes |
| accrue_sample_mim | cell_rise | 0.06596 | 0.50000 | 14.551 | 13.948 | 13.615 | quadratic | +0.936 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 326.460 | 333.082 | 333.809 | quadratic | -7.350 | 16.690 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | 87.712 | 87.663 | 88.063 | quadratic | -0.351 | 4.403 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 326.460 | 333.083 | 333.896 | quadratic | -7.437 | 16.695 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | 87.712 | 87.663 | 88.066 | quadratic | -0.354 | 4.403 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -0.884 | 3.448 | 6 of 6 |
| accrue_sample_mim | cell_fall | -7.437 | 16.695 | 6 of 6 |
| accrue_sample_mim | cell_rise | +0.936 | 2.000 | 6 of 6 |

The cell_fall table of sky130_fd_sc_hd__ebufn_2 is left out of the library and is not checked here.
