set kit sky130hd
set source netlist
set ports {A EN VGND VNB VPB VPWR Z}
set inputs {A EN}
set outputs {Z}
set function {Z A}
set unate positive
set enable EN
set enable_level 1
set three_state {Z !EN}
set nodes {drive drive_b enable_b}
set held_nodes {drive drive_b enable_b}
set max_capacitance 0.5e-12          ;# external to Z, the hold plate not included
set window 2e-9
set window_per_farad 8.5e4
set driver sky130_fd_sc_hd__buf_2
set plate {class pfet_gate target 1.5e-12}   ;# sized at the class bias of 0.9 V

# By the trapezoidal rule at chgtol 1e-19, an A-to-Z deck of this cell stops with
# "timestep too small" on the probe's current at the end of its window, so this cell is
# integrated by Gear's method (doc/method.md).
set method gear

# With 0 F or 1 aF behind the probe, an A-to-Z deck stops with "timestep too small" at
# A's falling corner, so the bare column runs in decks of its own without load or probe.
set bare_alone 1

# At ss_100C_1v60 A-to-Z points stopped with "timestep too small" on the probe at A's
# falling edge by Gear at abstol 1e-15 and 1e-14 A, and at ss_n40C_1v60 the disable deck
# stopped in its first femtoseconds at 1e-15 A. Both run at 1e-13 A. By Gear at chgtol 1e-20 a
# hidden-power deck stopped at ss_100C_1v60 where 1e-19 runs, so this cell keeps
# 1e-19 (doc/method.md).
set abstol 1e-13
set chgtol 1e-19
