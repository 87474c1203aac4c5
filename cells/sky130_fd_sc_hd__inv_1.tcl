set kit sky130hd
set source kit
set ports {A VGND VNB VPB VPWR Y}
set inputs {A}
set outputs {Y}
set function {Y !A}
set unate negative
set nodes {}
set max_capacitance 0.18e-12
set window 0.4e-9
set window_per_farad 8e4
