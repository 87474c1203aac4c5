* The combined models set scale=1u, so w=5 l=5 is a 5 um square gate. A mult on the
* instance only scales the model's mismatch and leaves the capacitance of one gate,
* so the eight gates are drawn as eight instances.
* The bodies are on VGND. VPB and VNB are ports only, because every macro carries the
* kit's four supply pins, and nothing inside the strip connects to them.
.subckt accrue_decap_nmos VGND VNB VPB VPWR
Xgate1 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
Xgate2 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
Xgate3 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
Xgate4 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
Xgate5 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
Xgate6 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
Xgate7 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
Xgate8 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
.ends
