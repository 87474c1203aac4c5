# Independent energy run at ff_n40C_1v95

Written by `bin/accrue check energy --corner ff_n40C_1v95` on commit 9448570.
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
| combinational | energy | 54 | +0.121 fJ | 2.000 fJ | sky130_fd_sc_hd__inv_1 rise_power | 54 of 54 |
| combinational | delay | 54 | -1.721 ps | 3.649 ps | sky130_fd_sc_hd__inv_1 cell_fall | 54 of 54 |
| combinational | slew | 54 | -0.905 ps | 2.000 ps | sky130_fd_sc_hd__buf_2 rise_transition | 54 of 54 |
| combinational, three-state output | energy | 54 | -0.180 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power | 54 of 54 |
| combinational, three-state output | delay | 54 | -1.230 ps | 2.819 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| combinational, three-state output | slew | 54 | -0.738 ps | 2.087 ps | sky130_fd_sc_hd__ebufn_2 rise_transition | 54 of 54 |
| three_state_enable | energy | 108 | +0.207 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 fall_power (A at 0) + TE_B hidden | 108 of 108 |
| three_state_enable | delay | 54 | -3.639 ps | 7.503 ps | sky130_fd_sc_hd__ebufn_2 cell_rise | 54 of 54 |
| three_state_enable | slew | 54 | -0.601 ps | 2.000 ps | sky130_fd_sc_hd__ebufn_2 fall_transition | 54 of 54 |
| hidden | energy | 72 | -1.528 fJ | 2.000 fJ | sky130_fd_sc_hd__ebufn_2 rise_power when TE_B, Z at 0 | 72 of 72 |

| cell | arc | table | points | worst error | its bound | within bound |
|---|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | rise_power | 9 | -0.087 fJ | 4.379 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_rise | 9 | -1.780 ps | 7.091 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | rise_transition | 9 | +0.655 ps | 11.350 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_power | 9 | +0.078 fJ | 2.000 fJ | 9 of 9 |
| accrue_bitcap_buf | A-Y | cell_fall | 9 | -2.181 ps | 8.303 ps | 9 of 9 |
| accrue_bitcap_buf | A-Y | fall_transition | 9 | +0.301 ps | 2.183 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_power | 9 | +0.107 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_rise | 9 | -1.080 ps | 2.480 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | rise_transition | 9 | -0.905 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_power | 9 | +0.101 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | cell_fall | 9 | -0.722 ps | 7.171 ps | 9 of 9 |
| sky130_fd_sc_hd__buf_2 | A-X | fall_transition | 9 | -0.358 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_power | 9 | -0.066 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_fall | 9 | -1.721 ps | 3.649 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_transition | 9 | -0.537 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_power | 9 | +0.121 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | cell_rise | 9 | -0.650 ps | 2.965 ps | 9 of 9 |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_transition | 9 | -0.632 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power | 9 | -0.180 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_rise | 9 | -1.230 ps | 2.819 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_transition | 9 | -0.738 ps | 2.087 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power | 9 | +0.084 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | cell_fall | 9 | -2.553 ps | 20.517 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_transition | 9 | -0.707 ps | 3.604 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 1) + TE_B hidden | 9 | +0.206 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 1) + TE_B hidden | 9 | -0.168 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_rise | 9 | -3.639 ps | 7.503 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_transition | 9 | +12.302 ps | 45.374 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power (A at 0) + TE_B hidden | 9 | +0.207 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power (A at 0) + TE_B hidden | 9 | -0.187 fJ | 2.000 fJ | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | cell_fall | 9 | -1.474 ps | 8.660 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_transition | 9 | -0.601 ps | 2.000 ps | 9 of 9 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 0 | 3 | -1.528 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 0 | 3 | +1.204 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | rise_power when TE_B, Z at 1 | 3 | +1.395 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | fall_power when TE_B, Z at 1 | 3 | -1.079 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when !A, Z at 0 | 3 | -0.175 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when !A, Z at 0 | 3 | +0.331 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | rise_power when A, Z at 1 | 3 | -0.141 fJ | 2.000 fJ | 3 of 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | fall_power when A, Z at 1 | 3 | +0.462 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power | 9 | -0.092 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_rise | 9 | -3.542 ps | 270.831 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_transition | 9 | +0.114 ps | 446.359 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_power | 9 | +0.070 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | A-Z | cell_fall | 9 | -5.248 ps | 119.518 ps | 9 of 9 |
| accrue_sample_mim | A-Z | fall_transition | 9 | +0.656 ps | 142.153 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.150 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.166 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_rise | 9 | +1.609 ps | 264.803 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_transition | 9 | +0.085 ps | 446.359 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_power (A at 0) + EN hidden | 9 | +0.113 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.164 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_mim | EN-Z | cell_fall | 9 | +4.332 ps | 105.868 ps | 9 of 9 |
| accrue_sample_mim | EN-Z | fall_transition | 9 | +5.876 ps | 138.861 ps | 9 of 9 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 0 | 3 | +0.100 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 0 | 3 | +0.061 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | rise_power when !EN, Z at 1 | 3 | +0.087 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | A-Z | fall_power when !EN, Z at 1 | 3 | +0.099 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when !A, Z at 0 | 3 | -0.113 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when !A, Z at 0 | 3 | +0.163 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | rise_power when A, Z at 1 | 3 | +0.094 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_mim | EN-Z | fall_power when A, Z at 1 | 3 | +0.165 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power | 9 | +0.095 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_rise | 9 | -3.579 ps | 249.679 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_transition | 9 | +0.241 ps | 563.819 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_power | 9 | +0.069 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | A-Z | cell_fall | 9 | -5.263 ps | 122.749 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | fall_transition | 9 | +0.396 ps | 140.553 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 1) + EN hidden | 9 | -0.193 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 1) + EN hidden | 9 | +0.181 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_rise | 9 | +2.608 ps | 244.200 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_transition | 9 | +0.239 ps | 563.819 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_power (A at 0) + EN hidden | 9 | -0.118 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | rise_power (A at 0) + EN hidden | 9 | +0.168 fJ | 2.000 fJ | 9 of 9 |
| accrue_sample_pmos | EN-Z | cell_fall | 9 | +3.874 ps | 109.186 ps | 9 of 9 |
| accrue_sample_pmos | EN-Z | fall_transition | 9 | +3.975 ps | 140.554 ps | 9 of 9 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 0 | 3 | +0.102 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 0 | 3 | +0.062 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | rise_power when !EN, Z at 1 | 3 | +0.087 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | A-Z | fall_power when !EN, Z at 1 | 3 | +0.103 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when !A, Z at 0 | 3 | -0.114 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when !A, Z at 0 | 3 | +0.164 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | rise_power when A, Z at 1 | 3 | +0.094 fJ | 2.000 fJ | 3 of 3 |
| accrue_sample_pmos | EN-Z | fall_power when A, Z at 1 | 3 | +0.165 fJ | 2.000 fJ | 3 of 3 |

## Cost

The reference runs in decks of at most 2 transients, spread over the pool with the other decks. A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool.

| cell | reference | transients | decks | deck seconds | seconds a transient |
|---|---|---:|---:|---:|---:|
| accrue_bitcap_buf | A-Y | 9 | 5 | 28.4 | 3.2 |
| sky130_fd_sc_hd__buf_2 | A-X | 9 | 5 | 30.9 | 3.4 |
| sky130_fd_sc_hd__inv_1 | A-Y | 9 | 5 | 28.4 | 3.2 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | 9 | 5 | 32.1 | 3.6 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | 18 | 9 | 58.8 | 3.3 |
| sky130_fd_sc_hd__ebufn_2 | A hidden when TE_B | 6 | 1 | 6.2 | 1.0 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when !A | 3 | 1 | 6.2 | 2.1 |
| sky130_fd_sc_hd__ebufn_2 | TE_B hidden when A | 3 | 1 | 6.1 | 2.0 |
| accrue_sample_mim | A-Z | 9 | 5 | 91.3 | 10.1 |
| accrue_sample_mim | EN-Z | 18 | 9 | 226.7 | 12.6 |
| accrue_sample_mim | A hidden when !EN | 6 | 1 | 6.2 | 1.0 |
| accrue_sample_mim | EN hidden when !A | 3 | 1 | 5.4 | 1.8 |
| accrue_sample_mim | EN hidden when A | 3 | 1 | 6.9 | 2.3 |
| accrue_sample_pmos | A-Z | 9 | 5 | 96.7 | 10.7 |
| accrue_sample_pmos | EN-Z | 18 | 9 | 220.9 | 12.3 |
| accrue_sample_pmos | A hidden when !EN | 6 | 1 | 6.6 | 1.1 |
| accrue_sample_pmos | EN hidden when !A | 3 | 1 | 5.9 | 2.0 |
| accrue_sample_pmos | EN hidden when A | 3 | 1 | 5.1 | 1.7 |
| all | | 144 | | 868.8 | 6.0 |

accrue_decap_nmos has no timing arcs and is not checked here.

## Error histograms

Written by `bin/accrue check energy --corner ff_n40C_1v95` on commit 9448570. Each plot bins the error of every energy and leakage comparison above over its own bound, in steps of 0.2, so a point within its bound lies between -1 and 1.

| class | points | worst error | its bound | past the bound | plot |
|---|---:|---:|---:|---:|---|
| output rise | 54 | -0.180 fJ | 2.000 fJ | 0 | energy_hist_output_rise_ff_n40C_1v95.svg |
| output fall | 54 | +0.101 fJ | 2.000 fJ | 0 | energy_hist_output_fall_ff_n40C_1v95.svg |
| enable | 108 | +0.207 fJ | 2.000 fJ | 0 | energy_hist_enable_ff_n40C_1v95.svg |
| hidden | 72 | -1.528 fJ | 2.000 fJ | 0 | energy_hist_hidden_ff_n40C_1v95.svg |
| leakage | 18 | -0.004 pW | 0.050 pW | 0 | energy_hist_leakage_ff_n40C_1v95.svg |
