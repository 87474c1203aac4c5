set kit ihp-sg13g2
set source kit
set ports {X A VDD VSS}
set inputs {A}
set outputs {X}
set function {X A}
set unate positive
set nodes {net1}
# the kit's own max_capacitance for the cell
set max_capacitance 0.6e-12
set window 0.4e-9
set window_per_farad 2e4
