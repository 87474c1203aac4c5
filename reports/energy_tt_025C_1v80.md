# Independent energy run at tt_025C_1v80

Written by `bin/accrue check energy --corner tt_025C_1v80` on commit 9b1ea8c.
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
| combinational | energy | 54 | -0.143 fJ | 2.000 fJ | sky130_fd_sc_hd__buf_2 rise_power | 54 of 54 |
| combinational | delay | 54 | -5.767 ps | 13.163 ps | accrue_bitcap_buf cell_rise | 54 of 54 |
| combinational | slew | 54 | -0.834 ps | 2.081 ps | sky130_fd_sc_hd__buf_2 rise_transition | 54 of 54 |
| combinational, three-state output | energy | 54 | -0.148 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power | 54 of 54 |
| combinational, three-state output | delay | 54 | -1.734 ps | 6.943 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| combinational, three-state output | slew | 54 | -0.868 ps | 2.395 ps | sky130_fd_sc_hd__ebufn_2 rise_transition | 54 of 54 |
| three_state_enable | energy | 108 | -0.219 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power (A at 0) + TE_B hidden | 108 of 108 |
| three_state_enable | delay | 54 | -10.203 ps | 26.740 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| three_state_enable | slew | 54 | -0.626 ps | 2.000 ps | sky130_fd_sc_hd__ebufn_2 fall_transition | 54 of 54 |
| hidden | energy | 72 | -1.382 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power when TE_B, Z at 0 | 72 of 72 |

| cell | arc | table | points | worst error | its bound | within bound |
|---|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | rise_power | 9 | -0.070 fJ | 3.737 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_rise | 9 | -5.767 ps | 13.163 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | rise_transition | 9 | +0.450 ps | 6.163 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_power | 9 | +0.072 fJ | 2.000 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_fall | 9 | -8.423 ps | 22.664 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_transition | 9 | -0.599 ps | 3.896 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_power | 9 | -0.143 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_rise | 9 | -1.907 ps | 6.573 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_transition | 9 | -0.834 ps | 2.081 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_power | 9 | +0.062 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_fall | 9 | -2.971 ps | 14.484 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_transition | 9 | -0.549 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_power | 9 | -0.055 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_fall | 9 | -0.697 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_transition | 9 | -0.512 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_power | 9 | +0.104 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_rise | 9 | -0.773 ps | 4.279 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_transition | 9 | -0.778 ps | 2.364 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power | 9 | -0.148 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_rise | 9 | -1.734 ps | 6.943 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_transition | 9 | -0.868 ps | 2.395 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power | 9 | -0.060 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_fall | 9 | -2.078 ps | 11.283 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_transition | 9 | -0.534 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 1) + TE_B hidden | 9 | +0.173 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 1) + TE_B hidden | 9 | -0.153 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_rise | 9 | -10.203 ps | 26.740 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_transition | 9 | +12.997 ps | 53.517 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 0) + TE_B hidden | 9 | +0.176 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 0) + TE_B hidden | 9 | -0.219 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_fall | 9 | -1.509 ps | 8.524 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_transition | 9 | -0.626 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 0 | 3 | -1.382 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 0 | 3 | +1.082 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 1 | 3 | +1.280 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 1 | 3 | -0.988 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when !A, Z at 0 | 3 | -0.202 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when !A, Z at 0 | 3 | +0.325 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when A, Z at 1 | 3 | -0.126 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when A, Z at 1 | 3 | +0.437 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power | 9 | -0.077 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_rise | 9 | -5.733 ps | 320.687 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_transition | 9 | +0.051 ps | 541.852 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_power | 9 | +0.059 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_fall | 9 | -8.359 ps | 167.437 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_transition | 9 | +0.420 ps | 209.809 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.152 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.120 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_rise | 9 | +0.422 ps | 312.573 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_transition | 9 | +0.061 ps | 541.852 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.096 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.139 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_fall | 9 | +1.873 ps | 151.556 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_transition | 9 | +0.465 ps | 209.809 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 0 | 3 | +0.051 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 0 | 3 | +0.030 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 1 | 3 | -0.054 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 1 | 3 | +0.093 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when !A, Z at 0 | 3 | -0.101 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when !A, Z at 0 | 3 | +0.138 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when A, Z at 1 | 3 | -0.084 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when A, Z at 1 | 3 | +0.119 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power | 9 | -0.076 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_rise | 9 | -5.753 ps | 279.046 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_transition | 9 | +0.253 ps | 659.207 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_power | 9 | +0.054 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_fall | 9 | -8.397 ps | 171.378 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_transition | 9 | +0.341 ps | 252.149 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.203 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.125 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_rise | 9 | +2.757 ps | 271.806 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_transition | 9 | +0.250 ps | 659.207 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.098 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.142 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_fall | 9 | +1.472 ps | 155.585 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_transition | 9 | +0.324 ps | 252.149 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 0 | 3 | +0.050 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 0 | 3 | +0.031 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 1 | 3 | -0.056 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 1 | 3 | +0.093 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when !A, Z at 0 | 3 | -0.098 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when !A, Z at 0 | 3 | +0.138 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when A, Z at 1 | 3 | -0.079 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when A, Z at 1 | 3 | +0.123 fJ | 2.000 fJ | 3 of 3 |

## Cost

The reference runs in decks of at most 2 transients, spread over the pool with the other decks. A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool.

| cell | reference | transients | decks | deck seconds | seconds a transient |
|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | 9 | 5 | 21.8 | 2.4 |
| sky130_fd_sc_hd__buf_2 | A-X | 9 | 5 | 21.9 | 2.4 |
| sky130_fd_sc_hd__inv_1 | A-Y | 9 | 5 | 21.2 | 2.4 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | 9 | 5 | 24.4 | 2.7 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | 18 | 9 | 45.5 | 2.5 |
| sky130_fd_sc_hd__ebufn_2 | A hidden when TE_B | 6 | 1 | 5.8 | 1.0 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when !A | 3 | 1 | 4.5 | 1.5 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when A | 3 | 1 | 5.1 | 1.7 |
| accrue_sample_mim | A-Z | 9 | 5 | 83.3 | 9.3 |
| accrue_sample_mim | EN-Z | 18 | 9 | 196.2 | 10.9 |
| accrue_sample_mim | A hidden when !EN | 6 | 1 | 5.8 | 1.0 |
| accrue_sample_mim | EN hidden when !A | 3 | 1 | 4.2 | 1.4 |
| accrue_sample_mim | EN hidden when A | 3 | 1 | 4.2 | 1.4 |
| accrue_sample_pmos | A-Z | 9 | 5 | 87.1 | 9.7 |
| accrue_sample_pmos | EN-Z | 18 | 9 | 200.7 | 11.2 |
| accrue_sample_pmos | A hidden when !EN | 6 | 1 | 4.9 | 0.8 |
| accrue_sample_pmos | EN hidden when !A | 3 | 1 | 4.1 | 1.4 |
| accrue_sample_pmos | EN hidden when A | 3 | 1 | 4.2 | 1.4 |
| all | | 144 | | 744.8 | 5.2 |

accrue_decap_nmos has no timing arcs and is not checked here.

## Error histograms

Written by `bin/accrue check energy --corner tt_025C_1v80` on commit 9b1ea8c. Each plot bins the error of every energy and leakage comparison above over its own bound, in steps of 0.2, so a point within its bound lies between -1 and 1.

| class | points | worst error | its bound | past the bound | plot |
|---|---:|---:|---:|---:|---|
| output rise | 54 | -0.148 fJ | 2.000 fJ | 0 | energy_hist_output_rise_tt_025C_1v80.svg |
| output fall | 54 | +0.072 fJ | 2.000 fJ | 0 | energy_hist_output_fall_tt_025C_1v80.svg |
| enable | 108 | -0.219 fJ | 2.000 fJ | 0 | energy_hist_enable_tt_025C_1v80.svg |
| hidden | 72 | -1.382 fJ | 2.000 fJ | 0 | energy_hist_hidden_tt_025C_1v80.svg |
| leakage | 18 | -0.013 pW | 0.156 pW | 0 | energy_hist_leakage_tt_025C_1v80.svg |
