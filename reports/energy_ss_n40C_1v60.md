# Independent energy run at ss_n40C_1v60

Written by `bin/accrue check energy --corner ss_n40C_1v60` on commit 9448570.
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
| combinational | energy | 54 | -0.094 fJ | 2.000 fJ | sky130_fd_sc_hd__buf_2 rise_power | 54 of 54 |
| combinational | delay | 54 | -2.461 ps | 5.181 ps | sky130_fd_sc_hd__inv_1 cell_fall | 54 of 54 |
| combinational | slew | 54 | -0.647 ps | 2.000 ps | sky130_fd_sc_hd__buf_2 fall_transition | 54 of 54 |
| combinational, three-state output | energy | 54 | -0.097 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power | 54 of 54 |
| combinational, three-state output | delay | 54 | -7.554 ps | 20.826 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| combinational, three-state output | slew | 54 | -0.627 ps | 2.000 ps | sky130_fd_sc_hd__ebufn_2 fall_transition | 54 of 54 |
| three_state_enable | energy | 108 | +0.140 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 fall_power (A at 0) + TE_B hidden | 108 of 108 |
| three_state_enable | delay | 54 | -8.697 ps | 30.360 ps | sky130_fd_sc_hd__ebufn_2 cell_fall | 54 of 54 |
| three_state_enable | slew | 54 | +1.032 ps | 2.348 ps | sky130_fd_sc_hd__ebufn_2 rise_transition | 54 of 54 |
| hidden | energy | 72 | +0.829 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power when TE_B, Z at 1 | 72 of 72 |

| cell | arc | table | points | worst error | its bound | within bound |
|---|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | rise_power | 9 | -0.051 fJ | 2.925 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_rise | 9 | -6.899 ps | 27.540 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | rise_transition | 9 | +0.425 ps | 22.809 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_power | 9 | +0.040 fJ | 2.000 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_fall | 9 | -9.742 ps | 38.893 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_transition | 9 | +1.359 ps | 7.139 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_power | 9 | -0.094 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_rise | 9 | -8.250 ps | 20.041 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_transition | 9 | -0.246 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_power | 9 | +0.033 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_fall | 9 | -10.432 ps | 35.135 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_transition | 9 | -0.647 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_power | 9 | -0.066 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_fall | 9 | -2.461 ps | 5.181 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_transition | 9 | +7.034 ps | 43.129 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_power | 9 | +0.080 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_rise | 9 | -2.922 ps | 25.814 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_transition | 9 | -0.537 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power | 9 | -0.097 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_rise | 9 | -7.554 ps | 20.826 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_transition | 9 | +0.359 ps | 2.546 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power | 9 | -0.037 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_fall | 9 | -10.390 ps | 35.339 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_transition | 9 | -0.627 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 1) + TE_B hidden | 9 | +0.139 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 1) + TE_B hidden | 9 | -0.126 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_rise | 9 | -7.638 ps | 26.702 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_transition | 9 | +1.032 ps | 2.348 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 0) + TE_B hidden | 9 | +0.140 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 0) + TE_B hidden | 9 | -0.124 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_fall | 9 | -8.697 ps | 30.360 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_transition | 9 | -0.690 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 0 | 3 | -0.827 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 0 | 3 | +0.415 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 1 | 3 | +0.829 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 1 | 3 | -0.406 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when !A, Z at 0 | 3 | -0.125 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when !A, Z at 0 | 3 | +0.208 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when A, Z at 1 | 3 | -0.112 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when A, Z at 1 | 3 | +0.322 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power | 9 | -0.040 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_rise | 9 | -7.127 ps | 632.180 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_transition | 9 | +0.071 ps | 968.365 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_power | 9 | +0.043 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_fall | 9 | -8.726 ps | 229.770 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_transition | 9 | +0.450 ps | 256.662 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.107 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.096 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_rise | 9 | +0.699 ps | 615.877 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_transition | 9 | +0.081 ps | 968.365 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.085 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.106 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_fall | 9 | -1.171 ps | 195.178 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_transition | 9 | +0.381 ps | 256.662 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 0 | 3 | -0.038 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 0 | 3 | +0.044 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 1 | 3 | -0.038 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 1 | 3 | +0.045 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when !A, Z at 0 | 3 | -0.085 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when !A, Z at 0 | 3 | +0.106 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when A, Z at 1 | 3 | -0.077 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when A, Z at 1 | 3 | +0.094 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power | 9 | -0.032 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_rise | 9 | -7.129 ps | 581.827 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_transition | 9 | +0.256 ps | 1204.101 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_power | 9 | +0.045 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_fall | 9 | -8.788 ps | 235.029 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_transition | 9 | +0.264 ps | 316.902 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.136 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.099 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_rise | 9 | +1.202 ps | 565.823 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_transition | 9 | +0.263 ps | 1204.101 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.088 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.109 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_fall | 9 | -1.793 ps | 258.072 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_transition | 9 | +0.210 ps | 260.756 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 0 | 3 | -0.037 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 0 | 3 | +0.046 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 1 | 3 | -0.037 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 1 | 3 | +0.047 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when !A, Z at 0 | 3 | -0.085 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when !A, Z at 0 | 3 | +0.106 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when A, Z at 1 | 3 | -0.077 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when A, Z at 1 | 3 | +0.097 fJ | 2.000 fJ | 3 of 3 |

## Cost

The reference runs in decks of at most 2 transients, spread over the pool with the other decks. A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool.

| cell | reference | transients | decks | deck seconds | seconds a transient |
|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | 9 | 5 | 37.5 | 4.2 |
| sky130_fd_sc_hd__buf_2 | A-X | 9 | 5 | 37.1 | 4.1 |
| sky130_fd_sc_hd__inv_1 | A-Y | 9 | 5 | 33.5 | 3.7 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | 9 | 5 | 40.0 | 4.4 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | 18 | 9 | 75.3 | 4.2 |
| sky130_fd_sc_hd__ebufn_2 | A hidden when TE_B | 6 | 1 | 6.6 | 1.1 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when !A | 3 | 1 | 7.6 | 2.5 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when A | 3 | 1 | 6.5 | 2.2 |
| accrue_sample_mim | A-Z | 9 | 5 | 208.9 | 23.2 |
| accrue_sample_mim | EN-Z | 18 | 9 | 515.9 | 28.7 |
| accrue_sample_mim | A hidden when !EN | 6 | 1 | 6.7 | 1.1 |
| accrue_sample_mim | EN hidden when !A | 3 | 1 | 8.0 | 2.7 |
| accrue_sample_mim | EN hidden when A | 3 | 1 | 6.4 | 2.1 |
| accrue_sample_pmos | A-Z | 9 | 5 | 214.1 | 23.8 |
| accrue_sample_pmos | EN-Z | 18 | 9 | 516.3 | 28.7 |
| accrue_sample_pmos | A hidden when !EN | 6 | 1 | 6.4 | 1.1 |
| accrue_sample_pmos | EN hidden when !A | 3 | 1 | 7.1 | 2.4 |
| accrue_sample_pmos | EN hidden when A | 3 | 1 | 6.8 | 2.3 |
| all | | 144 | | 1740.7 | 12.1 |

accrue_decap_nmos has no timing arcs and is not checked here.

## Error histograms

Written by `bin/accrue check energy --corner ss_n40C_1v60` on commit 9448570. Each plot bins the error of every energy and leakage comparison above over its own bound, in steps of 0.2, so a point within its bound lies between -1 and 1.

| class | points | worst error | its bound | past the bound | plot |
|---|---:|---:|---:|---:|---|
| output rise | 54 | -0.097 fJ | 2.000 fJ | 0 | energy_hist_output_rise_ss_n40C_1v60.svg |
| output fall | 54 | -0.066 fJ | 2.000 fJ | 0 | energy_hist_output_fall_ss_n40C_1v60.svg |
| enable | 108 | +0.140 fJ | 2.000 fJ | 0 | energy_hist_enable_ss_n40C_1v60.svg |
| hidden | 72 | +0.829 fJ | 2.000 fJ | 0 | energy_hist_hidden_ss_n40C_1v60.svg |
| leakage | 18 | -0.014 pW | 0.053 pW | 0 | energy_hist_leakage_ss_n40C_1v60.svg |
