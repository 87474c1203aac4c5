# Independent energy run at ss_100C_1v60

Written by `bin/accrue check energy --corner ss_100C_1v60` on commit 9448570.
Each unseen point runs in its own transient of decks/energy_ref.sp, whose supply and load currents are written by `wrdata` every 5 ps, or every twentieth of the input ramp where that is shorter, and integrated in Tcl by the trapezoid rule.
The states come from the library's own `when` strings: the leakage of each state, the enable level of a three-state cell's data arc and the data level of each enable table. The library value is interpolated at the point.
A three-state output's tables are indexed by total net capacitance, so its points load the output with the index less the output's own capacitance in the library, and a rising output's reference leaves the whole net's charge out.
Hidden power is checked at unseen input transitions with the other inputs at the levels of its when string and the output held by a source at the level of the state, at both levels where the state turns the output off. An enable event is compared with the enable table plus the enable pin's hidden power of the same edge, because OpenSTA charges both.
The points lie off the grid in both axes, in the first, a middle and the last interval of each axis.
The bound is the worse of 5 % or 2 fJ for energy and of 5 % or 2 ps for delay and slew.
The transients of accrue_sample_mim run under `.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14`: Gear's method, as in its characterisation, with abstol raised to the arithmetic floor of its Z node at the 1 ps step (doc/method.md).
The transients of accrue_sample_pmos run under `.options reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-14 method=gear`: Gear's method, as in its characterisation, with abstol raised to the arithmetic floor of its Z node at the 1 ps step (doc/method.md).

| arc class | quantity | points | worst error | its bound | cell and table | within bound |
|---|---|---:|---:|---:|---|---:|
| combinational | energy | 54 | -0.102 fJ | 2.000 fJ | sky130_fd_sc_hd__buf_2 rise_power | 54 of 54 |
| combinational | delay | 54 | -1.432 ps | 2.000 ps | sky130_fd_sc_hd__inv_1 cell_fall | 54 of 54 |
| combinational | slew | 54 | -1.396 ps | 2.268 ps | sky130_fd_sc_hd__buf_2 rise_transition | 54 of 54 |
| combinational, three-state output | energy | 54 | -0.105 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power | 54 of 54 |
| combinational, three-state output | delay | 54 | -9.481 ps | 17.272 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| combinational, three-state output | slew | 54 | -1.268 ps | 2.338 ps | sky130_fd_sc_hd__ebufn_2 fall_transition | 54 of 54 |
| three_state_enable | energy | 108 | -0.183 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power (A at 0) + TE_B hidden | 108 of 108 |
| three_state_enable | delay | 54 | -2.363 ps | 6.322 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| three_state_enable | slew | 54 | -0.490 ps | 2.000 ps | sky130_fd_sc_hd__ebufn_2 fall_transition | 54 of 54 |
| hidden | energy | 72 | +1.088 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power when TE_B, Z at 1 | 72 of 72 |

| cell | arc | table | points | worst error | its bound | within bound |
|---|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | rise_power | 9 | -0.050 fJ | 2.953 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_rise | 9 | -8.067 ps | 23.009 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | rise_transition | 9 | +0.428 ps | 8.406 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_power | 9 | +0.047 fJ | 2.000 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_fall | 9 | -11.267 ps | 29.282 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_transition | 9 | +0.496 ps | 8.764 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_power | 9 | -0.102 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_rise | 9 | -9.681 ps | 16.698 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_transition | 9 | -1.396 ps | 2.268 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_power | 9 | +0.038 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_fall | 9 | -11.837 ps | 24.592 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_transition | 9 | -1.276 ps | 2.210 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_power | 9 | -0.045 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_fall | 9 | -1.432 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_transition | 9 | -0.458 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_power | 9 | +0.076 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_rise | 9 | -0.717 ps | 4.408 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_transition | 9 | -0.604 ps | 2.139 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power | 9 | -0.105 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_rise | 9 | -9.481 ps | 17.272 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_transition | 9 | -0.823 ps | 2.765 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power | 9 | -0.056 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_fall | 9 | -11.729 ps | 24.906 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_transition | 9 | -1.268 ps | 2.338 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 1) + TE_B hidden | 9 | +0.130 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 1) + TE_B hidden | 9 | -0.123 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_rise | 9 | -2.363 ps | 6.322 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_transition | 9 | +12.520 ps | 74.993 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 0) + TE_B hidden | 9 | +0.133 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 0) + TE_B hidden | 9 | -0.183 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_fall | 9 | -2.888 ps | 8.142 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_transition | 9 | -0.490 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 0 | 3 | -1.079 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 0 | 3 | +0.834 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 1 | 3 | +1.088 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 1 | 3 | -0.822 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when !A, Z at 0 | 3 | -0.186 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when !A, Z at 0 | 3 | +0.258 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when A, Z at 1 | 3 | -0.100 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when A, Z at 1 | 3 | +0.355 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power | 9 | -0.046 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_rise | 9 | -8.188 ps | 461.485 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_transition | 9 | +0.058 ps | 911.849 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_power | 9 | +0.044 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_fall | 9 | -11.235 ps | 258.382 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_transition | 9 | +0.243 ps | 341.613 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.093 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.095 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_rise | 9 | -1.412 ps | 447.922 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_transition | 9 | +0.059 ps | 751.220 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.079 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.106 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_fall | 9 | -2.807 ps | 295.500 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_transition | 9 | +0.211 ps | 341.613 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 0 | 3 | +0.040 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 0 | 3 | -0.028 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 1 | 3 | -0.056 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 1 | 3 | +0.092 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when !A, Z at 0 | 3 | -0.082 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when !A, Z at 0 | 3 | +0.105 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when A, Z at 1 | 3 | -0.065 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when A, Z at 1 | 3 | +0.094 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power | 9 | -0.044 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_rise | 9 | -8.224 ps | 364.173 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_transition | 9 | +0.237 ps | 888.682 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_power | 9 | +0.041 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_fall | 9 | -11.299 ps | 260.880 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_transition | 9 | +0.223 ps | 397.212 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.129 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.099 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_rise | 9 | +1.867 ps | 351.519 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_transition | 9 | +0.235 ps | 888.682 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.083 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.106 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_fall | 9 | -3.145 ps | 298.284 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_transition | 9 | +0.228 ps | 397.212 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 0 | 3 | +0.043 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 0 | 3 | -0.025 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 1 | 3 | -0.056 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 1 | 3 | +0.094 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when !A, Z at 0 | 3 | -0.078 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when !A, Z at 0 | 3 | +0.104 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when A, Z at 1 | 3 | -0.063 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when A, Z at 1 | 3 | +0.098 fJ | 2.000 fJ | 3 of 3 |

## Cost

The reference runs in decks of at most 2 transients, spread over the pool with the other decks. A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool.

| cell | reference | transients | decks | deck seconds | seconds a transient |
|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | 9 | 5 | 35.6 | 4.0 |
| sky130_fd_sc_hd__buf_2 | A-X | 9 | 5 | 36.8 | 4.1 |
| sky130_fd_sc_hd__inv_1 | A-Y | 9 | 5 | 33.8 | 3.8 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | 9 | 5 | 39.5 | 4.4 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | 18 | 9 | 74.4 | 4.1 |
| sky130_fd_sc_hd__ebufn_2 | A hidden when TE_B | 6 | 1 | 7.3 | 1.2 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when !A | 3 | 1 | 7.8 | 2.6 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when A | 3 | 1 | 7.3 | 2.4 |
| accrue_sample_mim | A-Z | 9 | 5 | 159.2 | 17.7 |
| accrue_sample_mim | EN-Z | 18 | 9 | 390.0 | 21.7 |
| accrue_sample_mim | A hidden when !EN | 6 | 1 | 8.1 | 1.3 |
| accrue_sample_mim | EN hidden when !A | 3 | 1 | 7.1 | 2.4 |
| accrue_sample_mim | EN hidden when A | 3 | 1 | 7.9 | 2.6 |
| accrue_sample_pmos | A-Z | 9 | 5 | 164.5 | 18.3 |
| accrue_sample_pmos | EN-Z | 18 | 9 | 393.5 | 21.9 |
| accrue_sample_pmos | A hidden when !EN | 6 | 1 | 7.1 | 1.2 |
| accrue_sample_pmos | EN hidden when !A | 3 | 1 | 6.8 | 2.3 |
| accrue_sample_pmos | EN hidden when A | 3 | 1 | 6.2 | 2.1 |
| all | | 144 | | 1393.0 | 9.7 |

accrue_decap_nmos has no timing arcs and is not checked here.

## Error histograms

Written by `bin/accrue check energy --corner ss_100C_1v60` on commit 9448570. Each plot bins the error of every energy and leakage comparison above over its own bound, in steps of 0.2, so a point within its bound lies between -1 and 1.

| class | points | worst error | its bound | past the bound | plot |
|---|---:|---:|---:|---:|---|
| output rise | 54 | -0.105 fJ | 2.000 fJ | 0 | energy_hist_output_rise_ss_100C_1v60.svg |
| output fall | 54 | -0.056 fJ | 2.000 fJ | 0 | energy_hist_output_fall_ss_100C_1v60.svg |
| enable | 108 | -0.183 fJ | 2.000 fJ | 0 | energy_hist_enable_ss_100C_1v60.svg |
| hidden | 72 | +1.088 fJ | 2.000 fJ | 0 | energy_hist_hidden_ss_100C_1v60.svg |
| leakage | 18 | +0.069 pW | 0.566 pW | 0 | energy_hist_leakage_ss_100C_1v60.svg |
