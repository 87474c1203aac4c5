# Independent energy run at typ_1p20V_25C

Written by `bin/accrue check energy --corner typ_1p20V_25C` on commit 9b1ea8c.
Each unseen point runs in its own transient of decks/energy_ref.sp, whose supply and load currents are written by `wrdata` every 5 ps, or every twentieth of the input ramp where that is shorter, and integrated in Tcl by the trapezoid rule.
The states come from the library's own `when` strings: the leakage of each state, the enable level of a three-state cell's data arc and the data level of each enable table. The library value is interpolated at the point.
A three-state output's tables are indexed by total net capacitance, so its points load the output with the index less the output's own capacitance in the library, and a rising output's reference leaves the whole net's charge out.
Hidden power is checked at unseen input transitions with the other inputs at the levels of its when string and the output held by a source at the level of the state, at both levels where the state turns the output off. An enable event is compared with the enable table plus the enable pin's hidden power of the same edge, because OpenSTA charges both.
The points lie off the grid in both axes, in the first, a middle and the last interval of each axis.
The bound is the worse of 5 % or 2 fJ for energy and of 5 % or 2 ps for delay and slew.

| arc class | quantity | points | worst error | its bound | cell and table | within bound |
|---|---|---:|---:|---:|---|---:|
| combinational | energy | 54 | +0.123 fJ | 2.000 fJ | sg13g2_inv_1 fall_power | 54 of 54 |
| combinational | delay | 54 | -3.185 ps | 4.719 ps | sg13g2_inv_1 cell_rise | 54 of 54 |
| combinational | slew | 54 | +21.803 ps | 45.992 ps | sg13g2_inv_1 fall_transition | 54 of 54 |

| cell | arc | table | points | worst error | its bound | within bound |
|---|---|---|---:|---:|---:|---:|
| accrue_sg13g2_bitcap_buf | A-X | rise_power | 9 | +0.074 fJ | 2.000 fJ | 9 of 9 |
| accrue_sg13g2_bitcap_buf | A-X | cell_rise | 9 | -5.078 ps | 17.927 ps | 9 of 9 |
| accrue_sg13g2_bitcap_buf | A-X | rise_transition | 9 | +2.410 ps | 7.577 ps | 9 of 9 |
| accrue_sg13g2_bitcap_buf | A-X | fall_power | 9 | +0.109 fJ | 2.000 fJ | 9 of 9 |
| accrue_sg13g2_bitcap_buf | A-X | cell_fall | 9 | -6.211 ps | 19.213 ps | 9 of 9 |
| accrue_sg13g2_bitcap_buf | A-X | fall_transition | 9 | +1.273 ps | 6.461 ps | 9 of 9 |
| sg13g2_buf_2 | A-X | rise_power | 9 | +0.067 fJ | 2.000 fJ | 9 of 9 |
| sg13g2_buf_2 | A-X | cell_rise | 9 | -2.511 ps | 8.170 ps | 9 of 9 |
| sg13g2_buf_2 | A-X | rise_transition | 9 | -0.619 ps | 2.000 ps | 9 of 9 |
| sg13g2_buf_2 | A-X | fall_power | 9 | +0.107 fJ | 2.000 fJ | 9 of 9 |
| sg13g2_buf_2 | A-X | cell_fall | 9 | -4.476 ps | 13.472 ps | 9 of 9 |
| sg13g2_buf_2 | A-X | fall_transition | 9 | -0.586 ps | 2.000 ps | 9 of 9 |
| sg13g2_inv_1 | A-Y | fall_power | 9 | +0.123 fJ | 2.000 fJ | 9 of 9 |
| sg13g2_inv_1 | A-Y | cell_fall | 9 | -3.216 ps | 6.122 ps | 9 of 9 |
| sg13g2_inv_1 | A-Y | fall_transition | 9 | +21.803 ps | 45.992 ps | 9 of 9 |
| sg13g2_inv_1 | A-Y | rise_power | 9 | +0.121 fJ | 2.000 fJ | 9 of 9 |
| sg13g2_inv_1 | A-Y | cell_rise | 9 | -3.185 ps | 4.719 ps | 9 of 9 |
| sg13g2_inv_1 | A-Y | rise_transition | 9 | -0.937 ps | 2.360 ps | 9 of 9 |

## Cost

The reference runs in decks of at most 2 transients, spread over the pool with the other decks. A deck's seconds are the wall time of the run that stored its result in the cache, model loading included, on a machine shared with the rest of the pool.

| cell | reference | transients | decks | deck seconds | seconds a transient |
|---|---|---:|---:|---:|---:|
| accrue_sg13g2_bitcap_buf | A-X | 9 | 5 | 6.6 | 0.7 |
| sg13g2_buf_2 | A-X | 9 | 5 | 7.1 | 0.8 |
| sg13g2_inv_1 | A-Y | 9 | 5 | 9.9 | 1.1 |
| all | | 27 | | 23.7 | 0.9 |

## Error histograms

Written by `bin/accrue check energy --corner typ_1p20V_25C` on commit 9b1ea8c. Each plot bins the error of every energy and leakage comparison above over its own bound, in steps of 0.2, so a point within its bound lies between -1 and 1.

| class | points | worst error | its bound | past the bound | plot |
|---|---:|---:|---:|---:|---|
| output rise | 27 | +0.121 fJ | 2.000 fJ | 0 | energy_hist_output_rise_typ_1p20V_25C.svg |
| output fall | 27 | +0.123 fJ | 2.000 fJ | 0 | energy_hist_output_fall_typ_1p20V_25C.svg |
| leakage | 6 | +0.002 pW | 6.508 pW | 0 | energy_hist_leakage_typ_1p20V_25C.svg |

No rows fall in the classes enable, hidden, which have no plot.
