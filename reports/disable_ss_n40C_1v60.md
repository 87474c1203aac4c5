# Three-state disable delays at ss_n40C_1v60

Written by `bin/accrue check disable --corner ss_n40C_1v60` on commit 9448570, from accrue_ss_n40C_1v60.lib.
The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, beside a rail copy of the cell held at the driven level, whose sense carries only what the enable edge couples into Z. The delay runs from the enable pin at 50 % to the first time the switch current (the first sense current less the rail copy's) falls to 10 % of its on value.
The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through 1, 2, 3, 4 units of resistance, each beside a rail copy pulled toward the driven level through the same resistor, the delay runs to the first time Z's offset from the hold level less the rail copy's offset falls to 10 %, and the delays are extrapolated to zero resistance.
One unit sets R·C on Z (its capacitance in the library plus the load) to 0.5 ps, within 1.0 and 25.0 Ω.
A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points.
Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value.
cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps.

| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.00000 | -0.361 | -0.360 | -0.359 | line | -0.002 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.00000 | 27.027 | 27.006 | 27.017 | line | +0.010 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.12544 | -0.361 | -0.360 | -0.207 | quadratic | -0.155 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.12544 | 27.027 | 27.020 | 26.950 | line | +0.077 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.18161 | 0.00000 | -52.568 | -52.662 | -52.661 | line | +0.093 | 2.633 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.18161 | 0.00000 | 88.279 | 89.946 | 89.953 | line | -1.674 | 4.498 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.18161 | 0.12544 | -52.568 | -52.675 | -52.689 | line | +0.120 | 2.634 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.18161 | 0.12544 | 88.279 | 89.941 | 89.871 | line | -1.593 | 4.494 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.96497 | 0.00000 | -303.706 | -303.868 | -303.867 | line | +0.161 | 15.193 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.96497 | 0.00000 | 237.841 | 243.158 | 243.172 | line | -5.331 | 12.159 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.96497 | 0.12544 | -303.706 | -303.864 | -303.872 | line | +0.167 | 15.194 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.96497 | 0.12544 | 237.841 | 243.134 | 243.126 | line | -5.285 | 12.156 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.00000 | 48.867 | 48.767 | 48.933 | line | -0.066 | 2.447 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.00000 | -3.394 | -3.465 | -2.451 | quadratic | -0.944 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.50000 | 48.867 | 48.766 | 49.008 | line | -0.141 | 2.450 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.50000 | -3.394 | -3.470 | -1.925 | quadratic | -1.469 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.00000 | 146.126 | 147.874 | 147.841 | quadratic | -1.715 | 7.392 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.00000 | -15.115 | -15.123 | -15.300 | line | +0.185 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.50000 | 146.126 | 147.862 | 147.970 | quadratic | -1.843 | 7.398 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.50000 | -15.115 | -15.107 | -15.148 | quadratic | +0.033 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 523.063 | 529.698 | 529.659 | line | -6.596 | 26.483 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | -65.857 | -65.850 | -65.898 | line | +0.041 | 3.295 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 523.063 | 529.702 | 529.654 | line | -6.591 | 26.483 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | -65.857 | -65.850 | -65.928 | line | +0.071 | 3.296 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.00000 | 48.869 | 48.784 | 48.796 | line | +0.073 | 2.440 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.00000 | -3.392 | -3.451 | -3.451 | line | +0.059 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.50000 | 48.869 | 48.783 | 48.850 | line | +0.019 | 2.442 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.50000 | -3.392 | -3.454 | -3.444 | line | +0.053 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.00000 | 146.118 | 147.876 | 147.888 | line | -1.770 | 7.394 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.00000 | -15.121 | -15.108 | -15.261 | line | +0.140 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.50000 | 146.118 | 147.886 | 147.968 | line | -1.850 | 7.398 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.50000 | -15.121 | -15.108 | -15.302 | line | +0.181 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.00000 | 523.056 | 529.687 | 529.653 | line | -6.597 | 26.483 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.00000 | -65.857 | -65.852 | -65.876 | line | +0.019 | 3.294 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.50000 | 523.056 | 529.690 | 529.663 | line | -6.607 | 26.483 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.50000 | -65.857 | -65.853 | -65.899 | line | +0.042 | 3.295 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | -0.155 | 2.000 | 6 of 6 |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -5.331 | 12.159 | 6 of 6 |
| accrue_sample_mim | cell_fall | -1.843 | 7.398 | 6 of 6 |
| accrue_sample_mim | cell_rise | -1.469 | 2.000 | 6 of 6 |
| accrue_sample_pmos | cell_fall | -1.850 | 7.398 | 6 of 6 |
| accrue_sample_pmos | cell_rise | +0.181 | 2.000 | 6 of 6 |
