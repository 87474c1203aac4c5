# Three-state disable delays at tt_025C_1v80

Written by `bin/accrue check disable --corner tt_025C_1v80` on commit 9b1ea8c, from accrue_tt_025C_1v80.lib.
The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, beside a rail copy of the cell held at the driven level, whose sense carries only what the enable edge couples into Z. The delay runs from the enable pin at 50 % to the first time the switch current (the first sense current less the rail copy's) falls to 10 % of its on value.
The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through 1, 2, 3, 4 units of resistance, each beside a rail copy pulled toward the driven level through the same resistor, the delay runs to the first time Z's offset from the hold level less the rail copy's offset falls to 10 %, and the delays are extrapolated to zero resistance.
One unit sets R·C on Z (its capacitance in the library plus the load) to 0.5 ps, within 1.0 and 25.0 Ω.
A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points.
Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value.
cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps.

| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.00000 | 3.029 | 3.920 | 3.928 | line | -0.900 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.00000 | 23.076 | 23.062 | 23.048 | line | +0.028 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.12544 | 3.029 | 3.924 | 3.883 | line | -0.854 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.12544 | 23.076 | 23.061 | 22.994 | line | +0.082 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.00000 | -7.792 | -7.815 | -7.811 | line | +0.019 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.00000 | 60.823 | 61.120 | 61.099 | line | -0.276 | 3.055 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.12544 | -7.792 | -7.816 | -7.822 | line | +0.030 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.12544 | 60.823 | 61.136 | 61.062 | line | -0.239 | 3.053 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.00000 | -45.862 | -45.873 | -45.867 | line | +0.006 | 2.293 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.00000 | 63.481 | 64.144 | 64.131 | line | -0.650 | 3.207 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.12544 | -45.862 | -45.873 | -45.875 | line | +0.014 | 2.294 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.12544 | 63.481 | 64.143 | 64.122 | line | -0.642 | 3.206 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.00000 | 37.576 | 37.496 | 37.761 | line | -0.185 | 2.000 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.00000 | -0.969 | -1.026 | -0.008 | quadratic | -0.961 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.50000 | 37.576 | 37.499 | 37.658 | quadratic | -0.082 | 2.000 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.50000 | -0.969 | -1.033 | -0.006 | quadratic | -0.962 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.00000 | 106.036 | 108.150 | 108.310 | line | -2.273 | 5.415 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.00000 | 13.033 | 13.044 | 12.867 | line | +0.166 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.50000 | 106.036 | 108.147 | 108.387 | line | -2.350 | 5.419 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.50000 | 13.033 | 13.037 | 12.968 | quadratic | +0.065 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 285.844 | 290.945 | 290.899 | line | -5.056 | 14.545 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | 81.870 | 81.875 | 81.834 | line | +0.036 | 4.092 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 285.844 | 290.944 | 290.883 | line | -5.039 | 14.544 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | 81.870 | 81.876 | 81.802 | line | +0.068 | 4.090 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.00000 | 37.613 | 37.530 | 37.555 | line | +0.058 | 2.000 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.00000 | -0.962 | -1.031 | -1.033 | line | +0.071 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.50000 | 37.613 | 37.535 | 37.630 | line | -0.017 | 2.000 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.50000 | -0.962 | -1.032 | -1.036 | line | +0.074 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.00000 | 106.051 | 108.164 | 108.165 | line | -2.114 | 5.408 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.00000 | 13.034 | 13.037 | 12.930 | line | +0.105 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.50000 | 106.051 | 108.162 | 108.229 | line | -2.178 | 5.411 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.50000 | 13.034 | 13.042 | 12.888 | line | +0.146 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.00000 | 285.839 | 290.938 | 290.884 | line | -5.045 | 14.544 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.00000 | 81.869 | 81.876 | 81.862 | line | +0.008 | 4.093 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.50000 | 285.839 | 290.940 | 290.884 | line | -5.045 | 14.544 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.50000 | 81.869 | 81.874 | 81.839 | line | +0.031 | 4.092 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | -0.900 | 2.000 | 6 of 6 |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -0.650 | 3.207 | 6 of 6 |
| accrue_sample_mim | cell_fall | -2.350 | 5.419 | 6 of 6 |
| accrue_sample_mim | cell_rise | -0.962 | 2.000 | 6 of 6 |
| accrue_sample_pmos | cell_fall | -2.178 | 5.411 | 6 of 6 |
| accrue_sample_pmos | cell_rise | +0.146 | 2.000 | 6 of 6 |
