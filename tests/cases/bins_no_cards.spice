* a transistor subcircuit whose bin cards are missing
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
.ends sky130_fd_pr__nfet_01v8
