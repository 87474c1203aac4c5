# Three-state disable delays at ff_100C_1v95

Written by `bin/accrue check disable --corner ff_100C_1v95` on commit 9448570, from accrue_ff_100C_1v95.lib.
The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, beside a rail copy of the cell held at the driven level, whose sense carries only what the enable edge couples into Z. The delay runs from the enable pin at 50 % to the first time the switch current (the first sense current less the rail copy's) falls to 10 % of its on value.
The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through 1, 2, 3, 4 units of resistance, each beside a rail copy pulled toward the driven level through the same resistor, the delay runs to the first time Z's offset from the hold level less the rail copy's offset falls to 10 %, and the delays are extrapolated to zero resistance.
One unit sets R·C on Z (its capacitance in the library plus the load) to 0.5 ps, within 1.0 and 25.0 Ω.
A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points.
Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value.
cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps.

| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.00000 | 5.970 | 6.780 | 6.782 | line | -0.813 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.00000 | 20.771 | 20.725 | 20.739 | line | +0.032 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.12544 | 5.970 | 6.781 | 6.793 | line | -0.823 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.12544 | 20.771 | 20.732 | 20.622 | line | +0.149 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.00000 | 46.642 | 46.564 | 46.569 | line | +0.073 | 2.328 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.00000 | 37.949 | 38.146 | 38.157 | line | -0.208 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.12544 | 46.642 | 46.569 | 46.551 | line | +0.091 | 2.328 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.12544 | 37.949 | 38.145 | 38.070 | line | -0.120 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.00000 | 251.416 | 251.409 | 251.419 | line | -0.004 | 12.571 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.00000 | -2.871 | -2.546 | -2.559 | line | -0.312 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.12544 | 251.416 | 251.409 | 251.407 | line | +0.009 | 12.570 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.12544 | -2.871 | -2.545 | -2.569 | line | -0.301 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.00000 | 41.087 | 40.980 | 41.119 | line | -0.031 | 2.056 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.00000 | 0.714 | 0.643 | 1.392 | quadratic | -0.679 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.50000 | 41.087 | 40.985 | 41.152 | line | -0.064 | 2.058 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.50000 | 0.714 | 0.639 | 1.607 | quadratic | -0.893 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.00000 | 87.247 | 88.696 | 88.795 | line | -1.548 | 4.440 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.00000 | 31.781 | 31.789 | 31.594 | line | +0.187 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.50000 | 87.247 | 88.698 | 88.848 | line | -1.601 | 4.442 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.50000 | 31.781 | 31.789 | 31.759 | quadratic | +0.022 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 208.026 | 210.174 | 210.128 | line | -2.103 | 10.506 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | 180.753 | 180.745 | 180.704 | line | +0.049 | 9.035 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 208.026 | 210.168 | 210.093 | line | -2.067 | 10.505 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | 180.753 | 180.748 | 180.670 | line | +0.083 | 9.033 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.00000 | 41.103 | 41.001 | 41.007 | line | +0.096 | 2.050 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.00000 | 0.721 | 0.653 | 0.645 | line | +0.076 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.50000 | 41.103 | 41.000 | 41.043 | line | +0.060 | 2.052 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.50000 | 0.721 | 0.652 | 0.638 | line | +0.083 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.00000 | 87.273 | 88.713 | 88.704 | line | -1.431 | 4.435 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.00000 | 31.774 | 31.780 | 31.738 | line | +0.036 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.50000 | 87.273 | 88.712 | 88.743 | line | -1.469 | 4.437 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.50000 | 31.774 | 31.786 | 31.678 | line | +0.096 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.00000 | 208.023 | 210.170 | 210.103 | line | -2.080 | 10.505 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.00000 | 180.753 | 180.749 | 180.736 | line | +0.017 | 9.037 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.50000 | 208.023 | 210.170 | 210.109 | line | -2.086 | 10.505 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.50000 | 180.753 | 180.745 | 180.722 | line | +0.031 | 9.036 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | -0.823 | 2.000 | 6 of 6 |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -0.312 | 2.000 | 6 of 6 |
| accrue_sample_mim | cell_fall | -1.601 | 4.442 | 6 of 6 |
| accrue_sample_mim | cell_rise | -0.893 | 2.000 | 6 of 6 |
| accrue_sample_pmos | cell_fall | -1.469 | 4.437 | 6 of 6 |
| accrue_sample_pmos | cell_rise | +0.096 | 2.000 | 6 of 6 |
