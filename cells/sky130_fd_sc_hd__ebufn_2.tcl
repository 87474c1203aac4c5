set kit sky130hd
set source kit
set ports {A TE_B VGND VNB VPB VPWR Z}
set inputs {A TE_B}
set outputs {Z}
set function {Z A}
set unate positive
set enable TE_B
set enable_level 0
set three_state {Z TE_B}
set nodes {a_27_47# a_214_47# a_320_309# a_392_47#}
set held_nodes {a_27_47# a_214_47#}   ;# nodes still driven with TE_B high
set max_capacitance 0.125437e-12     ;# the kit's, external to Z
set window 0.4e-9
set window_per_farad 8e4
