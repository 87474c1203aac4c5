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
