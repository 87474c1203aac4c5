* one gate of accrue_decap_nmos, as drawn in the strip
.subckt decap_one_gate VGND VNB VPB VPWR
Xgate1 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
.ends
