# Three-state disable delays at tt_100C_1v80

Written by `bin/accrue check disable --corner tt_100C_1v80` on commit 9448570, from accrue_tt_100C_1v80.lib.
The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, beside a rail copy of the cell held at the driven level, whose sense carries only what the enable edge couples into Z. The delay runs from the enable pin at 50 % to the first time the switch current (the first sense current less the rail copy's) falls to 10 % of its on value.
The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through 1, 2, 3, 4 units of resistance, each beside a rail copy pulled toward the driven level through the same resistor, the delay runs to the first time Z's offset from the hold level less the rail copy's offset falls to 10 %, and the delays are extrapolated to zero resistance.
One unit sets R·C on Z (its capacitance in the library plus the load) to 0.5 ps, within 1.0 and 25.0 Ω.
A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points.
Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value.
cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps.

| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01241 | 0.00000 | 5.028 | 5.575 | 5.597 | line | -0.569 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01241 | 0.00000 | 24.738 | 24.726 | 24.736 | line | +0.002 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01241 | 0.12544 | 5.028 | 5.575 | 5.461 | line | -0.432 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01241 | 0.12544 | 24.738 | 24.732 | 24.654 | line | +0.084 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.00000 | 22.903 | 22.877 | 22.871 | line | +0.031 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.00000 | 61.684 | 61.999 | 62.007 | line | -0.322 | 3.100 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.12544 | 22.903 | 22.881 | 22.870 | line | +0.033 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.12544 | 61.684 | 61.974 | 61.904 | line | -0.219 | 3.095 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.00000 | 119.866 | 119.790 | 119.793 | line | +0.073 | 5.990 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.00000 | 68.848 | 69.401 | 69.415 | line | -0.566 | 3.471 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.12544 | 119.866 | 119.787 | 119.786 | line | +0.080 | 5.989 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.12544 | 68.848 | 69.391 | 69.354 | line | -0.506 | 3.468 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.00000 | 39.702 | 39.625 | 39.827 | line | -0.124 | 2.000 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.00000 | -0.582 | -0.658 | 0.084 | quadratic | -0.666 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.50000 | 39.702 | 39.630 | 39.889 | line | -0.187 | 2.000 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.50000 | -0.582 | -0.648 | 0.710 | quadratic | -1.292 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.00000 | 99.672 | 101.846 | 101.978 | line | -2.305 | 5.099 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.00000 | 20.590 | 20.591 | 20.427 | line | +0.163 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.50000 | 99.672 | 101.850 | 102.064 | line | -2.392 | 5.103 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.50000 | 20.590 | 20.606 | 20.563 | quadratic | +0.027 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 241.549 | 245.430 | 245.387 | line | -3.839 | 12.269 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | 124.451 | 124.410 | 124.380 | line | +0.071 | 6.219 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 241.549 | 245.429 | 245.377 | line | -3.828 | 12.269 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | 124.451 | 124.419 | 124.346 | line | +0.105 | 6.217 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.00000 | 39.713 | 39.650 | 39.679 | line | +0.034 | 2.000 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.00000 | -0.571 | -0.637 | -0.642 | line | +0.071 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.50000 | 39.713 | 39.634 | 39.715 | line | -0.002 | 2.000 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.50000 | -0.571 | -0.638 | -0.607 | line | +0.036 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.00000 | 99.694 | 101.862 | 101.872 | line | -2.178 | 5.094 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.00000 | 20.577 | 20.595 | 20.562 | line | +0.015 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.50000 | 99.694 | 101.857 | 101.910 | line | -2.215 | 5.095 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.50000 | 20.577 | 20.594 | 20.526 | line | +0.051 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.00000 | 241.546 | 245.421 | 245.373 | line | -3.827 | 12.269 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.00000 | 124.452 | 124.424 | 124.412 | line | +0.040 | 6.221 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.50000 | 241.546 | 245.426 | 245.382 | line | -3.836 | 12.269 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.50000 | 124.452 | 124.421 | 124.397 | line | +0.055 | 6.220 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | -0.569 | 2.000 | 6 of 6 |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -0.566 | 3.471 | 6 of 6 |
| accrue_sample_mim | cell_fall | -2.392 | 5.103 | 6 of 6 |
| accrue_sample_mim | cell_rise | -1.292 | 2.000 | 6 of 6 |
| accrue_sample_pmos | cell_fall | -2.215 | 5.095 | 6 of 6 |
| accrue_sample_pmos | cell_rise | +0.071 | 2.000 | 6 of 6 |
