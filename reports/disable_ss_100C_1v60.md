# Three-state disable delays at ss_100C_1v60

Written by `bin/accrue check disable --corner ss_100C_1v60` on commit 9448570, from accrue_ss_100C_1v60.lib.
The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, beside a rail copy of the cell held at the driven level, whose sense carries only what the enable edge couples into Z. The delay runs from the enable pin at 50 % to the first time the switch current (the first sense current less the rail copy's) falls to 10 % of its on value.
The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through 1, 2, 3, 4 units of resistance, each beside a rail copy pulled toward the driven level through the same resistor, the delay runs to the first time Z's offset from the hold level less the rail copy's offset falls to 10 %, and the delays are extrapolated to zero resistance.
One unit sets R·C on Z (its capacitance in the library plus the load) to 0.5 ps, within 1.0 and 25.0 Ω.
A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points.
Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value.
cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps.

| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01241 | 0.00000 | 4.337 | 3.789 | 3.792 | line | +0.546 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01241 | 0.00000 | 32.987 | 32.964 | 32.970 | line | +0.017 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01241 | 0.12544 | 4.337 | 3.795 | 3.841 | line | +0.497 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01241 | 0.12544 | 32.987 | 32.987 | 32.911 | line | +0.076 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.18161 | 0.00000 | -4.223 | -4.415 | -4.419 | line | +0.195 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.18161 | 0.00000 | 88.749 | 90.803 | 90.807 | line | -2.058 | 4.540 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.18161 | 0.12544 | -4.223 | -4.414 | -4.440 | line | +0.217 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.18161 | 0.12544 | 88.749 | 90.794 | 90.755 | line | -2.006 | 4.538 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.00000 | -47.020 | -47.038 | -47.037 | line | +0.017 | 2.352 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.00000 | 212.420 | 213.485 | 213.480 | line | -1.060 | 10.674 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.12544 | -47.020 | -47.038 | -47.044 | line | +0.024 | 2.352 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.12544 | 212.420 | 213.483 | 213.444 | line | -1.024 | 10.672 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.00000 | 51.903 | 51.843 | 52.020 | line | -0.118 | 2.601 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.00000 | -2.562 | -2.629 | -2.160 | quadratic | -0.402 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.50000 | 51.903 | 51.839 | 51.901 | quadratic | +0.002 | 2.595 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.50000 | -2.562 | -2.635 | -0.903 | quadratic | -1.659 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.00000 | 130.034 | 133.101 | 133.261 | line | -3.227 | 6.663 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.00000 | 3.679 | 3.692 | 3.502 | line | +0.177 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.50000 | 130.034 | 133.101 | 133.346 | line | -3.312 | 6.667 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.50000 | 3.679 | 3.686 | 3.664 | quadratic | +0.015 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 363.803 | 371.695 | 371.655 | line | -7.853 | 18.583 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | 39.779 | 39.790 | 39.744 | line | +0.035 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 363.803 | 371.695 | 371.648 | line | -7.845 | 18.582 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | 39.779 | 39.789 | 39.715 | line | +0.064 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.00000 | 51.914 | 51.869 | 51.875 | line | +0.038 | 2.594 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.00000 | -2.555 | -2.622 | -2.621 | line | +0.066 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.50000 | 51.914 | 51.856 | 51.930 | line | -0.017 | 2.597 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.50000 | -2.555 | -2.621 | -2.548 | line | -0.007 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.00000 | 130.031 | 133.120 | 133.136 | line | -3.105 | 6.657 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.00000 | 3.671 | 3.671 | 3.655 | line | +0.016 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.50000 | 130.031 | 133.120 | 133.188 | line | -3.157 | 6.659 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.50000 | 3.671 | 3.688 | 3.591 | line | +0.080 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.00000 | 363.800 | 371.688 | 371.654 | line | -7.854 | 18.583 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.00000 | 39.779 | 39.788 | 39.781 | line | -0.002 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.50000 | 363.800 | 371.691 | 371.661 | line | -7.861 | 18.583 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.50000 | 39.779 | 39.790 | 39.761 | line | +0.018 | 2.000 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | +0.546 | 2.000 | 6 of 6 |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -2.058 | 4.540 | 6 of 6 |
| accrue_sample_mim | cell_fall | -3.312 | 6.667 | 6 of 6 |
| accrue_sample_mim | cell_rise | -1.659 | 2.000 | 6 of 6 |
| accrue_sample_pmos | cell_fall | -3.157 | 6.659 | 6 of 6 |
| accrue_sample_pmos | cell_rise | +0.080 | 2.000 | 6 of 6 |
