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
