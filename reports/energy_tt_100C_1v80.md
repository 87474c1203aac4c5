# Independent energy run at tt_100C_1v80

Written by `bin/accrue check energy --corner tt_100C_1v80` on commit 9448570.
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
| combinational | energy | 54 | -0.139 fJ | 2.000 fJ | sky130_fd_sc_hd__buf_2 rise_power | 54 of 54 |
| combinational | delay | 54 | -2.806 ps | 5.165 ps | sky130_fd_sc_hd__buf_2 cell_rise | 54 of 54 |
| combinational | slew | 54 | +2.600 ps | 7.587 ps | sky130_fd_sc_hd__buf_2 rise_transition | 54 of 54 |
| combinational, three-state output | energy | 54 | -0.140 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power | 54 of 54 |
| combinational, three-state output | delay | 54 | -2.610 ps | 5.513 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| combinational, three-state output | slew | 54 | -0.621 ps | 2.398 ps | sky130_fd_sc_hd__ebufn_2 rise_transition | 54 of 54 |
| three_state_enable | energy | 108 | -0.198 fJ | 2.000 fJ | accrue_sample_pmos rise_power (A at 1) + EN hidden | 108 of 108 |
| three_state_enable | delay | 54 | -1.391 ps | 3.955 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| three_state_enable | slew | 54 | +13.649 ps | 51.593 ps | sky130_fd_sc_hd__ebufn_2 rise_transition | 54 of 54 |
| hidden | energy | 72 | -1.479 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power when TE_B, Z at 0 | 72 of 72 |

| cell | arc | table | points | worst error | its bound | within bound |
|---|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | rise_power | 9 | +0.097 fJ | 3.803 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_rise | 9 | -5.011 ps | 12.518 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | rise_transition | 9 | +0.911 ps | 11.876 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_power | 9 | +0.086 fJ | 2.000 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_fall | 9 | -6.409 ps | 19.523 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_transition | 9 | -0.862 ps | 4.243 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_power | 9 | -0.139 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_rise | 9 | -2.806 ps | 5.165 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_transition | 9 | +2.600 ps | 7.587 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_power | 9 | +0.091 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_fall | 9 | -3.067 ps | 7.303 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_transition | 9 | -0.494 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_power | 9 | -0.054 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_fall | 9 | -0.538 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_transition | 9 | -0.494 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_power | 9 | +0.098 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_rise | 9 | -1.054 ps | 7.968 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_transition | 9 | +0.604 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power | 9 | -0.140 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_rise | 9 | -2.610 ps | 5.513 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_transition | 9 | -0.621 ps | 2.398 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power | 9 | +0.096 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_fall | 9 | -2.971 ps | 7.526 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_transition | 9 | -0.500 ps | 2.169 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 1) + TE_B hidden | 9 | +0.171 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 1) + TE_B hidden | 9 | -0.138 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_rise | 9 | -1.391 ps | 3.955 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_transition | 9 | +13.649 ps | 51.593 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 0) + TE_B hidden | 9 | +0.173 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 0) + TE_B hidden | 9 | -0.195 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_fall | 9 | -1.072 ps | 8.227 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_transition | 9 | -0.427 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 0 | 3 | -1.479 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 0 | 3 | +1.357 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 1 | 3 | +1.376 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 1 | 3 | -1.242 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when !A, Z at 0 | 3 | -0.127 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when !A, Z at 0 | 3 | +0.309 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when A, Z at 1 | 3 | -0.121 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when A, Z at 1 | 3 | +0.432 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power | 9 | -0.062 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_rise | 9 | -4.646 ps | 295.288 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_transition | 9 | +0.086 ps | 507.722 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_power | 9 | +0.062 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_fall | 9 | -6.416 ps | 178.936 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_transition | 9 | +0.347 ps | 240.712 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.150 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.130 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_rise | 9 | +1.264 ps | 287.618 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_transition | 9 | +0.059 ps | 616.262 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.089 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.141 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_fall | 9 | +1.898 ps | 164.896 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_transition | 9 | +0.353 ps | 240.712 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 0 | 3 | +0.132 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 0 | 3 | -0.093 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 1 | 3 | -0.103 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 1 | 3 | +0.203 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when !A, Z at 0 | 3 | -0.088 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when !A, Z at 0 | 3 | +0.141 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when A, Z at 1 | 3 | -0.075 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when A, Z at 1 | 3 | +0.131 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power | 9 | +0.096 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_rise | 9 | -4.736 ps | 236.022 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_transition | 9 | +0.241 ps | 609.657 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_power | 9 | +0.058 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_fall | 9 | -6.471 ps | 182.157 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_transition | 9 | +0.293 ps | 283.736 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.198 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.129 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_rise | 9 | +4.720 ps | 229.683 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_transition | 9 | -0.271 ps | 489.727 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.092 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.139 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_fall | 9 | -1.660 ps | 165.403 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_transition | 9 | +0.304 ps | 283.736 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 0 | 3 | +0.132 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 0 | 3 | -0.090 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 1 | 3 | -0.104 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 1 | 3 | +0.201 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when !A, Z at 0 | 3 | -0.089 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when !A, Z at 0 | 3 | +0.138 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when A, Z at 1 | 3 | -0.067 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when A, Z at 1 | 3 | +0.134 fJ | 2.000 fJ | 3 of 3 |

## Cost

The reference runs in decks of at most 2 transients, spread over the pool with the other decks. A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool.

| cell | reference | transients | decks | deck seconds | seconds a transient |
|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | 9 | 5 | 30.2 | 3.4 |
| sky130_fd_sc_hd__buf_2 | A-X | 9 | 5 | 30.0 | 3.3 |
| sky130_fd_sc_hd__inv_1 | A-Y | 9 | 5 | 29.9 | 3.3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | 9 | 5 | 32.0 | 3.6 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | 18 | 9 | 60.2 | 3.3 |
| sky130_fd_sc_hd__ebufn_2 | A hidden when TE_B | 6 | 1 | 7.2 | 1.2 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when !A | 3 | 1 | 5.5 | 1.8 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when A | 3 | 1 | 5.8 | 1.9 |
| accrue_sample_mim | A-Z | 9 | 5 | 111.5 | 12.4 |
| accrue_sample_mim | EN-Z | 18 | 9 | 259.8 | 14.4 |
| accrue_sample_mim | A hidden when !EN | 6 | 1 | 6.3 | 1.1 |
| accrue_sample_mim | EN hidden when !A | 3 | 1 | 6.3 | 2.1 |
| accrue_sample_mim | EN hidden when A | 3 | 1 | 7.0 | 2.3 |
| accrue_sample_pmos | A-Z | 9 | 5 | 111.3 | 12.4 |
| accrue_sample_pmos | EN-Z | 18 | 9 | 270.8 | 15.0 |
| accrue_sample_pmos | A hidden when !EN | 6 | 1 | 6.7 | 1.1 |
| accrue_sample_pmos | EN hidden when !A | 3 | 1 | 6.5 | 2.2 |
| accrue_sample_pmos | EN hidden when A | 3 | 1 | 7.3 | 2.4 |
| all | | 144 | | 994.2 | 6.9 |

accrue_decap_nmos has no timing arcs and is not checked here.

## Error histograms

Written by `bin/accrue check energy --corner tt_100C_1v80` on commit 9448570. Each plot bins the error of every energy and leakage comparison above over its own bound, in steps of 0.2, so a point within its bound lies between -1 and 1.

| class | points | worst error | its bound | past the bound | plot |
|---|---:|---:|---:|---:|---|
| output rise | 54 | -0.140 fJ | 2.000 fJ | 0 | energy_hist_output_rise_tt_100C_1v80.svg |
| output fall | 54 | +0.096 fJ | 2.000 fJ | 0 | energy_hist_output_fall_tt_100C_1v80.svg |
| enable | 108 | -0.198 fJ | 2.000 fJ | 0 | energy_hist_enable_tt_100C_1v80.svg |
| hidden | 72 | -1.479 fJ | 2.000 fJ | 0 | energy_hist_hidden_tt_100C_1v80.svg |
| leakage | 18 | +0.164 pW | 3.581 pW | 0 | energy_hist_leakage_tt_100C_1v80.svg |
