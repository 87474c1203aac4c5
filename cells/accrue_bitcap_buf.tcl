set kit sky130hd
set source netlist
set ports {A VGND VNB VPB VPWR Y}
set inputs {A}
set outputs {Y}
set function {Y A}
set unate positive
set nodes {drive_b}
set max_capacitance 0.30e-12
set window 0.4e-9
set window_per_farad 8e4
set driver sky130_fd_sc_hd__buf_2
set plate {class cap_mim_m3_1 target 20e-15}
set note {{Energy holds for a plate whose other side sits at a fixed voltage; a floating DAC top plate is not modelled (doc/method.md).}}
