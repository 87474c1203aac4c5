* accrue_bitcap_buf as sized, with VPB and VPWR swapped on its .subckt line
* cap_mim_m3_1 plate side 3.01227766 um for 20 fF at tt_025C_1v80
.subckt accrue_bitcap_buf A VGND VNB VPWR VPB Y
Xinput_n drive_b A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
Xinput_p drive_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
Xoutput_n1 Y drive_b VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xoutput_n2 VGND drive_b Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xoutput_p1 Y drive_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Xoutput_p2 VPWR drive_b Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

* bit plate
Xplate Y VGND sky130_fd_pr__cap_mim_m3_1 w=3.01227766 l=3.01227766
.ends
