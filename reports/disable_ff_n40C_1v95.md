# Three-state disable delays at ff_n40C_1v95

Written by `bin/accrue check disable --corner ff_n40C_1v95` on commit 9448570, from accrue_ff_n40C_1v95.lib.
The library's three_state_disable tables come from the switch-current method: Z is held 10 % of the swing from its driven level through a 0 V sense, beside a rail copy of the cell held at the driven level, whose sense carries only what the enable edge couples into Z. The delay runs from the enable pin at 50 % to the first time the switch current (the first sense current less the rail copy's) falls to 10 % of its on value.
The check runs a second method at slews that no table point or midpoint reaches (0.37 of the first, a middle and the last interval): Z is pulled toward the same hold level through 1, 2, 3, 4 units of resistance, each beside a rail copy pulled toward the driven level through the same resistor, the delay runs to the first time Z's offset from the hold level less the rail copy's offset falls to 10 %, and the delays are extrapolated to zero resistance.
One unit sets R·C on Z (its capacitance in the library plus the load) to 0.5 ps, within 1.0 and 25.0 Ω.
A line serves where every point lies within 0.05 ps of it, and a quadratic where the plate's lag bends the points.
Each slew runs with no external load and with the largest (max_capacitance less Z's own capacitance), and the held copy at the same slew is listed beside the table value.
cell_rise is the 0 to Z delay and cell_fall the 1 to Z delay. The bound is the worse of 5 % or 2 ps.

| cell | table | slew (ns) | load (pF) | table (ps) | held (ps) | pull, R = 0 (ps) | fit | error (ps) | bound (ps) | within |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.00000 | 2.484 | 3.037 | 3.038 | line | -0.554 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.00000 | 17.227 | 17.221 | 17.217 | line | +0.011 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.01483 | 0.12544 | 2.484 | 3.037 | 3.013 | line | -0.528 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.01483 | 0.12544 | 17.227 | 17.223 | 17.073 | line | +0.155 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.00000 | -7.454 | -7.475 | -7.471 | line | +0.017 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.00000 | 32.067 | 32.250 | 32.271 | line | -0.204 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 0.23196 | 0.12544 | -7.454 | -7.471 | -7.500 | line | +0.047 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 0.23196 | 0.12544 | 32.067 | 32.267 | 32.216 | line | -0.149 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.00000 | -41.119 | -41.114 | -41.109 | line | -0.010 | 2.055 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.00000 | -30.849 | -30.432 | -30.429 | line | -0.420 | 2.000 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 1.23248 | 0.12544 | -41.119 | -41.117 | -41.118 | line | -0.001 | 2.056 | yes |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 1.23248 | 0.12544 | -30.849 | -30.415 | -30.460 | line | -0.389 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.00000 | 32.543 | 32.451 | 32.726 | line | -0.184 | 2.000 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.00000 | 0.055 | -0.022 | 0.734 | quadratic | -0.680 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.01483 | 0.50000 | 32.543 | 32.455 | 32.801 | line | -0.259 | 2.000 | yes |
| accrue_sample_mim | cell_rise | 0.01483 | 0.50000 | 0.055 | -0.016 | -0.272 | quadratic | +0.327 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.00000 | 88.422 | 90.089 | 90.225 | line | -1.803 | 4.511 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.00000 | 19.316 | 19.335 | 19.174 | line | +0.142 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.18161 | 0.50000 | 88.422 | 90.083 | 90.287 | line | -1.865 | 4.514 | yes |
| accrue_sample_mim | cell_rise | 0.18161 | 0.50000 | 19.316 | 19.338 | 19.301 | quadratic | +0.015 | 2.000 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.00000 | 232.805 | 235.402 | 235.348 | line | -2.543 | 11.767 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.00000 | 111.041 | 111.037 | 110.995 | line | +0.046 | 5.550 | yes |
| accrue_sample_mim | cell_fall | 0.96497 | 0.50000 | 232.805 | 235.393 | 235.307 | line | -2.502 | 11.765 | yes |
| accrue_sample_mim | cell_rise | 0.96497 | 0.50000 | 111.041 | 111.036 | 110.965 | line | +0.076 | 5.548 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.00000 | 32.589 | 32.488 | 32.502 | line | +0.086 | 2.000 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.00000 | 0.055 | -0.012 | -0.041 | line | +0.096 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.01483 | 0.50000 | 32.589 | 32.479 | 32.575 | line | +0.014 | 2.000 | yes |
| accrue_sample_pmos | cell_rise | 0.01483 | 0.50000 | 0.055 | -0.011 | 0.140 | quadratic | -0.085 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.00000 | 88.444 | 90.097 | 90.095 | line | -1.652 | 4.505 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.00000 | 19.325 | 19.334 | 19.183 | line | +0.143 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.18161 | 0.50000 | 88.444 | 90.099 | 90.151 | line | -1.707 | 4.508 | yes |
| accrue_sample_pmos | cell_rise | 0.18161 | 0.50000 | 19.325 | 19.326 | 19.127 | line | +0.198 | 2.000 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.00000 | 232.801 | 235.398 | 235.321 | line | -2.521 | 11.766 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.00000 | 111.042 | 111.037 | 111.016 | line | +0.026 | 5.551 | yes |
| accrue_sample_pmos | cell_fall | 0.96497 | 0.50000 | 232.801 | 235.386 | 235.324 | line | -2.523 | 11.766 | yes |
| accrue_sample_pmos | cell_rise | 0.96497 | 0.50000 | 111.042 | 111.036 | 110.995 | line | +0.046 | 5.550 | yes |

| cell | table | worst error (ps) | its bound (ps) | within bound |
|---|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | cell_fall | -0.554 | 2.000 | 6 of 6 |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | -0.420 | 2.000 | 6 of 6 |
| accrue_sample_mim | cell_fall | -1.865 | 4.514 | 6 of 6 |
| accrue_sample_mim | cell_rise | -0.680 | 2.000 | 6 of 6 |
| accrue_sample_pmos | cell_fall | -1.707 | 4.508 | 6 of 6 |
| accrue_sample_pmos | cell_rise | +0.198 | 2.000 | 6 of 6 |
