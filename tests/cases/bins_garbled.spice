* model bins with a garbled lmax on the second card
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
.model nshort_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
.model nshort_model.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6q wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
.ends sky130_fd_pr__nfet_01v8
