set kit sky130hd
set source kit
set ports {A VGND VNB VPB VPWR X}
set inputs {A}
set outputs {X}
set function {X A}
set unate positive
set nodes {a_27_47#}
set max_capacitance 0.32e-12
set window 0.4e-9
set window_per_farad 8e4
