.subckt accrue_sample_pmos A EN VGND VNB VPB VPWR Z
* input buffer, the transistors of sky130_fd_sc_hd__buf_2
Xinput_n drive_b A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
Xinput_p drive_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
Xoutput_n1 drive drive_b VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xoutput_n2 VGND drive_b drive VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xoutput_p1 drive drive_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Xoutput_p2 VPWR drive_b drive VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

* enable inverter, the transistors of sky130_fd_sc_hd__inv_1
Xenable_n enable_b EN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xenable_p enable_b EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

* transmission gate
Xpass_n drive EN Z VNB sky130_fd_pr__nfet_01v8 w=2e+06u l=150000u
Xpass_p drive enable_b Z VPB sky130_fd_pr__pfet_01v8 w=3e+06u l=150000u

* hold plate
* The pfet gate sits in an n-well of its own, tied to VGND with its source and drain,
* apart from the VPB well of the pass pfet. It is one instance inside the model bins,
* because mult= does not multiply a gate's capacitance in ngspice.
Xplate VGND Z VGND VGND sky130_fd_pr__pfet_01v8 w={plate_side} l={plate_side}
.ends
