# Independent energy run at ff_100C_1v95

Written by `bin/accrue check energy --corner ff_100C_1v95` on commit 9448570.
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
| combinational | energy | 54 | +0.337 fJ | 2.000 fJ | sky130_fd_sc_hd__buf_2 fall_power | 54 of 54 |
| combinational | delay | 54 | -3.610 ps | 7.857 ps | accrue_bitcap_buf cell_rise | 54 of 54 |
| combinational | slew | 54 | +0.669 ps | 2.000 ps | sky130_fd_sc_hd__inv_1 rise_transition | 54 of 54 |
| combinational, three-state output | energy | 54 | +0.199 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 fall_power | 54 of 54 |
| combinational, three-state output | delay | 54 | -1.122 ps | 4.236 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| combinational, three-state output | slew | 54 | -0.925 ps | 2.000 ps | sky130_fd_sc_hd__ebufn_2 rise_transition | 54 of 54 |
| three_state_enable | energy | 108 | -0.230 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power (A at 0) + TE_B hidden | 108 of 108 |
| three_state_enable | delay | 54 | -0.681 ps | 2.000 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| three_state_enable | slew | 54 | -0.421 ps | 2.000 ps | sky130_fd_sc_hd__ebufn_2 fall_transition | 54 of 54 |
| hidden | energy | 72 | +1.854 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 fall_power when TE_B, Z at 0 | 72 of 72 |

| cell | arc | table | points | worst error | its bound | within bound |
|---|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | rise_power | 9 | +0.237 fJ | 4.966 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_rise | 9 | -3.610 ps | 7.857 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | rise_transition | 9 | +1.167 ps | 11.099 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_power | 9 | +0.246 fJ | 2.000 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_fall | 9 | -2.140 ps | 7.890 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_transition | 9 | -0.488 ps | 3.672 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_power | 9 | +0.216 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_rise | 9 | -0.809 ps | 3.148 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_transition | 9 | +1.975 ps | 7.288 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_power | 9 | +0.337 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_fall | 9 | -2.300 ps | 10.463 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_transition | 9 | -0.665 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_power | 9 | +0.136 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_fall | 9 | -1.714 ps | 5.009 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_transition | 9 | -0.595 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_power | 9 | +0.186 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_rise | 9 | -0.497 ps | 2.187 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_transition | 9 | +0.669 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power | 9 | -0.170 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_rise | 9 | -1.122 ps | 4.236 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_transition | 9 | -0.925 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power | 9 | +0.199 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_fall | 9 | -1.717 ps | 10.189 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_transition | 9 | -0.801 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 1) + TE_B hidden | 9 | +0.207 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 1) + TE_B hidden | 9 | -0.136 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_rise | 9 | -0.681 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_transition | 9 | +3.456 ps | 50.319 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 0) + TE_B hidden | 9 | +0.215 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 0) + TE_B hidden | 9 | -0.230 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_fall | 9 | +0.114 ps | 3.053 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_transition | 9 | -0.421 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 0 | 3 | -1.719 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 0 | 3 | +1.854 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 1 | 3 | +1.569 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 1 | 3 | -1.736 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when !A, Z at 0 | 3 | -0.060 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when !A, Z at 0 | 3 | +0.313 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when A, Z at 1 | 3 | -0.134 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when A, Z at 1 | 3 | +0.486 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power | 9 | +0.097 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_rise | 9 | -2.669 ps | 263.253 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_transition | 9 | +0.131 ps | 428.876 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_power | 9 | +0.145 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_fall | 9 | -2.715 ps | 141.057 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_transition | 9 | +0.591 ps | 181.959 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.146 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.178 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_rise | 9 | +1.714 ps | 255.742 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_transition | 9 | +0.133 ps | 418.961 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 0) + EN hidden | 9 | +0.134 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.176 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_fall | 9 | +3.665 ps | 126.434 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_transition | 9 | +2.316 ps | 181.959 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 0 | 3 | +0.333 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 0 | 3 | -0.335 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 1 | 3 | -0.244 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 1 | 3 | +0.495 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when !A, Z at 0 | 3 | -0.100 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when !A, Z at 0 | 3 | +0.176 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when A, Z at 1 | 3 | +0.113 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when A, Z at 1 | 3 | +0.189 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power | 9 | +0.167 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_rise | 9 | -2.713 ps | 209.555 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_transition | 9 | +0.243 ps | 517.896 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_power | 9 | +0.141 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_fall | 9 | -2.782 ps | 141.096 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_transition | 9 | +0.337 ps | 221.516 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.211 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.184 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_rise | 9 | +3.903 ps | 203.254 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_transition | 9 | -0.573 ps | 416.644 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 0) + EN hidden | 9 | +0.138 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.173 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_fall | 9 | +3.221 ps | 129.478 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_transition | 9 | +1.226 ps | 177.617 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 0 | 3 | +0.312 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 0 | 3 | -0.335 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 1 | 3 | -0.243 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 1 | 3 | +0.490 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when !A, Z at 0 | 3 | -0.096 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when !A, Z at 0 | 3 | +0.172 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when A, Z at 1 | 3 | +0.114 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when A, Z at 1 | 3 | +0.194 fJ | 2.000 fJ | 3 of 3 |

## Cost

The reference runs in decks of at most 2 transients, spread over the pool with the other decks. A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool.

| cell | reference | transients | decks | deck seconds | seconds a transient |
|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | 9 | 5 | 31.7 | 3.5 |
| sky130_fd_sc_hd__buf_2 | A-X | 9 | 5 | 30.1 | 3.3 |
| sky130_fd_sc_hd__inv_1 | A-Y | 9 | 5 | 28.3 | 3.1 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | 9 | 5 | 29.5 | 3.3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | 18 | 9 | 57.7 | 3.2 |
| sky130_fd_sc_hd__ebufn_2 | A hidden when TE_B | 6 | 1 | 7.9 | 1.3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when !A | 3 | 1 | 5.4 | 1.8 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when A | 3 | 1 | 5.9 | 2.0 |
| accrue_sample_mim | A-Z | 9 | 5 | 118.7 | 13.2 |
| accrue_sample_mim | EN-Z | 18 | 9 | 274.6 | 15.3 |
| accrue_sample_mim | A hidden when !EN | 6 | 1 | 5.5 | 0.9 |
| accrue_sample_mim | EN hidden when !A | 3 | 1 | 7.2 | 2.4 |
| accrue_sample_mim | EN hidden when A | 3 | 1 | 6.3 | 2.1 |
| accrue_sample_pmos | A-Z | 9 | 5 | 117.2 | 13.0 |
| accrue_sample_pmos | EN-Z | 18 | 9 | 277.4 | 15.4 |
| accrue_sample_pmos | A hidden when !EN | 6 | 1 | 6.4 | 1.1 |
| accrue_sample_pmos | EN hidden when !A | 3 | 1 | 5.9 | 2.0 |
| accrue_sample_pmos | EN hidden when A | 3 | 1 | 5.8 | 1.9 |
| all | | 144 | | 1021.6 | 7.1 |

accrue_decap_nmos has no timing arcs and is not checked here.

## Error histograms

Written by `bin/accrue check energy --corner ff_100C_1v95` on commit 9448570. Each plot bins the error of every energy and leakage comparison above over its own bound, in steps of 0.2, so a point within its bound lies between -1 and 1.

| class | points | worst error | its bound | past the bound | plot |
|---|---:|---:|---:|---:|---|
| output rise | 54 | +0.216 fJ | 2.000 fJ | 0 | energy_hist_output_rise_ff_100C_1v95.svg |
| output fall | 54 | +0.337 fJ | 2.000 fJ | 0 | energy_hist_output_fall_ff_100C_1v95.svg |
| enable | 108 | -0.230 fJ | 2.000 fJ | 0 | energy_hist_enable_ff_100C_1v95.svg |
| hidden | 72 | +1.854 fJ | 2.000 fJ | 0 | energy_hist_hidden_ff_100C_1v95.svg |
| leakage | 18 | +4996.991 pW | 10437.958 pW | 0 | energy_hist_leakage_ff_100C_1v95.svg |
