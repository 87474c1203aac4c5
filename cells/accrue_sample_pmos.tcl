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

# The trapezoidal rule leaves a ringing current on Z over the long tails of this MOS
# plate, and the restart after A's falling corner then cannot meet the 1e-19 C charge
# tolerance at any step, so this cell is integrated by Gear's method.
set method gear
