set kit ihp-sg13g2
set source netlist
set ports {X A VDD VSS}
set inputs {A}
set outputs {X}
set function {X A}
set unate positive
set nodes {net1}
# sg13g2_buf_2's 0.6 pF less the 20 fF bit plate that X already carries
set max_capacitance 0.58e-12
set window 0.4e-9
set window_per_farad 2e4
set driver sg13g2_buf_2
set plate {class cap_cmim target 20e-15}
set note {{Energy holds for a plate whose other side sits at a fixed voltage; a floating DAC top plate is not modelled (doc/method.md).}}
# cap_cmim puts 55 mohm in series with the plate. At abstol 1e-15 A the point at
# capbcs_1p20V_25C with 1.263 ns and 17 fF stopped with "Timestep too small" on the
# probe's branch where the input turns. At 1e-14 A it runs, which is still about four
# decades under the cell's leakage (108 pA with A high). At typ_1p20V_25C, where both
# run, the tables of the two differ by at most 0.22 % (a fall transition) and 0.004 fJ
# (bin/accrue char at both settings on commit 693c67d).
set abstol 1e-14
