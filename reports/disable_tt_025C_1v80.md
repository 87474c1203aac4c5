# Three-state disable delays at tt_025C_1v80

Written by `bin/accrue check disable --corner tt_025C_1v80` on commit 1780a70, from accrue_tt_025C_1v80.lib.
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
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.15204 | 0.12544 | 68.074 | 68.719 | 68.958 | quadratic | -0.885 | 3.448 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.00000 | 69.653 | 70.281 | 70.259 | line | -0.607 | 3.513 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.12544 | 69.653 | 70.281 | 70.241 | quadratic | -0.589 | 3.512 | yes |
| accrue_sample_mim | cell_fall | 0.01241 | 0.00000 | 65.995 | 65.993 | 66.005 | quadratic | -0.010 | 3.300 | yes |
| accrue_sample_mim | cell_rise | 0.01241 | 0.00000 | 10.356 | 10.356 | 10.243 | quadratic | +0.113 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01241 | 0.50000 | 65.995 | 65.987 | 65.774 | quadratic | +0.222 | 3.289 | yes |
| accrue_sample_mim | cell_rise | 0.01241 | 0.50000 | 10.356 | 10.356 | 9.597 | quadratic | +0.759 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.06596 | 0.00000 | 89.666 | 89.640 | 89.554 | quadratic | +0.112 | 4.478 | yes |
| accrue_sample_mim | cell_rise | 0.06596 | 0.00000 | 14.551 | 13.948 | 13.744 | quadratic | +0.807 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.06596 | 0.50000 | 89.666 | 89.648 | 89.574 | quadratic | +0.092 | 4.479 | yes |
| accrue_sample_mim | cell_rise | 0.06596 | 0.50000 | 14.551 | 13.948 | 13.535 | quadratic | +1.016 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 326.460 | 333.082 | 333.159 | quadratic | -6.700 | 16.658 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | 87.712 | 87.663 | 87.630 | line | +0.081 | 4.382 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 326.460 | 333.083 | 333.228 | quadratic | -6.769 | 16.661 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | 87.712 | 87.663 | 87.599 | line | +0.113 | 4.380 | yes |
| accrue_sample_pmos | cell_fall | 0.01241 | 0.00000 | 65.995 | 65.962 | 65.505 | quadratic | +0.491 | 3.275 | yes |
| accrue_sample_pmos | cell_rise | 0.01241 | 0.00000 | 10.356 | 10.356 | 10.335 | line | +0.021 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01241 | 0.50000 | 65.995 | 65.959 | 65.566 | quadratic | +0.430 | 3.278 | yes |
| accrue_sample_pmos | cell_rise | 0.01241 | 0.50000 | 10.356 | 10.356 | 10.652 | quadratic | -0.296 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.06596 | 0.00000 | 89.666 | 89.608 | 89.117 | quadratic | +0.549 | 4.456 | yes |
| accrue_sample_pmos | cell_rise | 0.06596 | 0.00000 | 14.551 | 14.021 | 13.642 | quadratic | +0.909 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.06596 | 0.50000 | 89.666 | 89.608 | 89.259 | quadratic | +0.407 | 4.463 | yes |
| accrue_sample_pmos | cell_rise | 0.06596 | 0.50000 | 14.551 | 13.948 | 13.540 | quadratic | +1.011 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.00000 | 326.460 | 333.083 | 333.349 | quadratic | -6.889 | 16.667 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.00000 | 87.712 | 87.663 | 87.650 | line | +0.061 | 4.383 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.50000 | 326.460 | 333.083 | 333.309 | quadratic | -6.849 | 16.665 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.50000 | 87.712 | 87.663 | 87.630 | line | +0.082 | 4.381 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -0.885 | 3.448 | 6 of 6 |
| accrue_sample_mim | cell_fall | -6.769 | 16.661 | 6 of 6 |
| accrue_sample_mim | cell_rise | +1.016 | 2.000 | 6 of 6 |
| accrue_sample_pmos | cell_fall | -6.889 | 16.667 | 6 of 6 |
| accrue_sample_pmos | cell_rise | +1.011 | 2.000 | 6 of 6 |

The cell_fall table of sky130_fd_sc_hd__ebufn_2 is left out of the library and is not checked here.
