* accrue_sg13g2_bitcap_buf: the transistors of the kit's sg13g2_buf_2 (sg13g2_stdcell.spice),
* driving a square cap_cmim plate from X to VSS whose side the capacitor stage sizes at
* typ_1p20V_25C for 20 fF (bin/accrue caps on the kit's cap corners).
.subckt accrue_sg13g2_bitcap_buf X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1

* bit plate
Xplate X VSS cap_cmim w={plate_side}u l={plate_side}u
.ends
