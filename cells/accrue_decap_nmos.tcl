set kit sky130hd
set source netlist
set ports {VGND VNB VPB VPWR}
set inputs {}
set outputs {}
set function {}
set max_capacitance {}
set gates {count 8 width 5 length 5}
set note {{The kit's nfet_01v8 models carry no gate tunnelling current, so this strip's leakage is nil in simulation and is no bound on silicon.}}
