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
set plate {class cap_mim_m3_1 target 1.5e-12}

# At hh_025C_1v80 the EN-to-Z points at 104 fF with Z starting at 1.8 V stopped with
# "timestep too small" on EN's source at 58 fs by the trapezoidal rule at abstol 1e-15 A.
# At 1e-13 A they run, and agree with a run by Gear within 0.005 % in delay, 0.015 % in
# slew and 0.12 % in supplied charge (doc/method.md, commit 693c67d). The pfet switch
# runs at the same abstol.
set abstol 1e-13
