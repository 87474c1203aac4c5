# Three-state outputs at tt_025C_1v80

accrue_sample_mim drives Z through a transmission gate (nfet_01v8 of 2 µm, pfet_01v8 of 3 µm) onto a square cap_mim_m3_1 hold plate of 27.23612788 µm from Z to VGND. With the switch off, Z holds the plate and the drains of the two pass transistors. OpenSTA counts that capacitance as Z's own pin capacitance, so the Liberty tables of Z are indexed by total net capacitance, from C_Z itself.

## Hold plate

Signoff's bench `benches/hold_plate.sp` measures Z as the holdcap design exercise does ("What the Grader Measures"). EN and A are low, VPWR and VPB are at VDD, and an ideal source biases Z against VGND at 0 V. C = −Im(I)/(2πf) at 1 kHz, at 13 levels from 0.3 V to 1.5 V. The bench also integrates C over 37 levels from 0 to VDD (trapezoid rule) to give the charge over the swing, which is the figure that the Liberty pin capacitance and the net's switching energy follow.

| figure | tt_025C_1v80 | tt_100C_1v80 | row |
|---|---:|---:|---|
| C at 0.9 V (pF) | 1.501436 | 1.501436 | hold_plate_value, 1.455 to 1.545 |
| (largest C − smallest C) / C at 0.9 V, 0.3 to 1.5 V | 0.00718 % | 0.00929 % | hold_plate_variation, at most 1 % |
| charge over the swing / VDD (pF) | 1.501483 | 1.501504 | reported |
| switching energy per transition, 0.5·Q·VDD (fJ) | 2432.40 | 2432.44 | reported |

The plate alone gives 1.500000 pF at every level, because the combined MIM model has no voltage coefficient. Everything else comes from the switch:

- The pass transistors' drains on Z add 1.436 fF at 0.9 V (0.096 % of C_Z).
- They carry all of the variation. Their capacitance moves by 0.108 fF from 0.3 V to 1.5 V at 25 °C (7.5 % of their own value) and by 0.139 fF at 100 °C, which is 0.0072 % and 0.0093 % of C_Z.

The Liberty pin capacitance of Z in `lib/accrue_tt_025C_1v80.lib` is 1.501423 pF (rise 1.501475, fall 1.501371), from an ideal ramp on Z. It lies 0.0040 % below the bench's charge over the swing.

## MOS hold plate fault

`tests/faults/mos_hold_plate.patch` replaces the MIM plate by four separate pfet_01v8 gates of 13.6 µm square (740 µm², about the 742 µm² of the MIM plate), gate on Z and source, drain and n-well on VGND. Its build is `tclsh bin/accrue caps`, which writes the patched netlist to `build/cells/accrue_sample_mim.spice`. Both hold-plate rows catch it, at both corners.

| figure | MIM plate | MOS plate | ratio |
|---|---:|---:|---:|
| C at 0.9 V, 25 °C (pF) | 1.501436 | 5.894155 | 3.926 |
| C at 0.9 V, 100 °C (pF) | 1.501436 | 5.794138 | 3.859 |
| variation 0.3 to 1.5 V, 25 °C | 0.00718 % | 18.38 % | |
| variation 0.3 to 1.5 V, 100 °C | 0.00929 % | 31.69 % | |
| charge over the swing / VDD, 25 °C (pF) | 1.501483 | 5.565944 | 3.707 |
| switching energy per transition, 25 °C (fJ) | 2432.40 | 9016.83 | 3.707 |
| switching energy per transition, 100 °C (fJ) | 2432.44 | 8595.84 | 3.534 |

The switching energy is 0.5·C_Z·VDD² per transition of Z (C_Z·VDD² per cycle), with C_Z taken as the charge over the swing divided by VDD, which is what OpenSTA charges as switching power for the net. C at 0.9 V moves 3.9-fold as the plan expects. The energy moves 3.7-fold, because the pfet gate falls below its 0.9 V value near 0 V.

## OpenSTA's reading of a three-state net

`tests/three_state_index.test` runs OpenSTA 3.1.0 (`report_net`, `report_dcalc`) on hand-written libraries in `tests/cases/`, where hold_switch's Z has a pin capacitance of 1.5 pF. In `three_state_top.v` it drives the 5 fF input of small_load, and OpenSTA gives the net 1.505000 pF, the sum of the driver's own 1.500000 pF and the load's 0.005000 pF, with no wire capacitance. In `three_state_bare_top.v` it drives an output port with no load, and the net is 1.500000 pF.

| tables indexed by | index_2 (pF) | load on Z | lookup (pF) | interval used (pF) | A rising to Z, delay (ns) |
|---|---|---|---:|---|---:|
| external load alone | 0.0005, 0.05, 0.5 | small_load | 1.505 | 0.05 to 0.5, extrapolated 1.005 pF past the grid | 1.057470, against 0.462 at most in the table |
| total net capacitance from C_Z + 0.5 fF | 1.5005, 1.55, 2.0 | small_load | 1.505 | 1.5005 to 1.55 | 1.079688 |
| total net capacitance from C_Z + 0.5 fF | 1.5005, 1.55, 2.0 | none | 1.5 | 1.5005 to 1.55, extrapolated 0.0005 pF below the grid | |
| total net capacitance from C_Z | 1.5, 1.55, 2.0 | none | 1.5 | 1.5 to 1.55 | 1.076859 |

All four lookups of each case (delay and slew, both edges) land as shown. OpenSTA's value equals our own bilinear interpolation of the table at the same point within 1e-6 ns in every library.

On the built library each switch's Z drives an output port whose load runs from none to the drive limit. Z carries one `capacitance`, which is also the first index of its tables, because C_Z is rounded to seven digits before the index is built.

| cell | Z capacitance (pF) | index_2 (pF) |
|---|---:|---|
| accrue_sample_mim | 1.50145 | 1.50145 to 2.00145 |
| accrue_sample_pmos | 1.418058 | 1.418058 to 1.918058 |
| sky130_fd_sc_hd__ebufn_2 | 0.002852324 | 0.002852324 to 0.1282893 |

At every load of the sweep (none, 0.0005, 0.005 and 0.05 pF, half the limit and the limit) OpenSTA's net is C_Z plus the load, and every lookup from A and from the enable pin lands between two neighbouring points of index_2 (tests 4.1 to 4.6). With the first index at C_Z + 0.5 fF, as this library had before, each of the 8 lookups with no load fell 0.5 fF below the grid and was extrapolated.

## Load that signoff applies

In `signoff run signoff/accrue.toml` the arcs check simulates the cell's netlist, which already holds the hold plate, and puts each index_2 value as an external capacitor on Z (`alter cload_z = 1.50145e-12` at the first index in `build/signoff/accrue/models/accrue_sample_mim/tt_025C_1v80/arcs1-0.sp`). Its runs therefore see C_Z + index, about 3.0 pF where OpenSTA reads the net as 1.50145 pF. This differs from OpenSTA's reading.

| item | table | signoff's ngspice |
|---|---:|---:|
| delay, A rising to Z, 122.5 ps, index 1.501 pF | 6317 ps | 12510 ps (−49.5 %) |
| delay, A falling to Z, 23.05 ps, index 1.551 pF | 3117 ps | 6009 ps (−48.1 %) |
| rise plus fall energy from A, 10 ps, index 1.501 pF | 39.68 fJ | 4800 fJ |

Every delay and slew of Z misses by 47.8 to 50.0 %, because ngspice drives about (C_Z + index) / index, close to twice the net that the table was made for. The energy keeps the plate's C·VDD² (1.50145 pF × 3.24 V², 4865 fJ), because signoff subtracts only the external capacitor's. ebufn_2 is read the same way (`cload_z = 2.852324e-15` at its first index, its own 2.852 fF) and misses by 5.4 to 51.9 %, most at the small loads where C_Z is a large part of the net, and A's rise plus fall energy comes out 22.02 fJ against the table's 11.29 fJ.

## accrue_sample_pmos

accrue_sample_pmos is the same switch with a pfet_01v8 gate of 13.72304752 µm square as its hold plate (gate on Z, source, drain and n-well on VGND), sized to 1500 fF at 0.9 V. Its C_Z, the charge over the swing, is 1418.06 fF in the library, because the gate's capacitance falls below its 0.9 V value near 0 V. Signoff reads it as it reads accrue_sample_mim: in `signoff run signoff/accrue.toml` at commit 1b7946c, its 16 failing delay and slew items of Z miss by −43.0 to −52.1 %, and A's rise plus fall energy at 10 ps and an index of 1.418 pF is 4516 fJ against the table's 39.52 fJ, where C_Z·VDD² is 1.41806 pF × 3.24 V² = 4594 fJ. Its logic check pulls the floating Z to 0.911 and 0.780 V in 2.33 ns. The items stand on `signoff/pending` as 'tool:' rows.

## Runs

| figures | command |
|---|---|
| hold plate, both corners | `signoff sim signoff/accrue.toml hold_plate` |
| MOS plate | the same, in a copy of the tree, after `patch -p1 < tests/faults/mos_hold_plate.patch` and `tclsh bin/accrue caps -j 3` |
| plate alone and switch alone | the same bench on two scratch netlists, one with only Xplate and one without it, which are not kept |
| OpenSTA | `tclsh tests/all.tcl three_state_index.test`, and `sta` with the commands of `three_state_index-3.6` for the delay from C_Z with no load |
| fault catch and signoff's load | `signoff run signoff/accrue.toml`, read from `build/signoff/accrue` |

The hold-plate, MOS-plate and Z-capacitance runs were made on commit 693c67d, the MOS plate in a copy with the patch applied. The OpenSTA figures and signoff's load come from the runs at commit 1b7946c, with `build/signoff/accrue` read after `signoff run signoff/accrue.toml`.
