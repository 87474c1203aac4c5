set kit ihp-sg13g2
set source kit
set ports {Y A VDD VSS}
set inputs {A}
set outputs {Y}
set function {Y !A}
set unate negative
set nodes {}
# the kit's own max_capacitance for the cell
set max_capacitance 0.3e-12
set window 0.4e-9
set window_per_farad 2e4
