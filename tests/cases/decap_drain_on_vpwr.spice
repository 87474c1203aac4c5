* one gate of accrue_decap_nmos with its drain moved to VPWR, a DC path that the decks must see
.subckt decap_drain_on_vpwr VGND VNB VPB VPWR
Xgate1 VPWR VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=5
.ends
