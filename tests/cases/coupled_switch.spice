* A switch whose conductance falls on a line from 0.556 mS at EN = 1.2 V to none at
* 0.6 V, so that it carries 10 % of its on current at EN = 0.66 V, and 1 fF from EN to Z.
.subckt coupled_switch A EN VGND VNB VPB VPWR Z
Edrive drive VGND A VGND 1
Bswitch drive Z I='5.5556e-4*max(min((v(EN,VGND)-0.6)/0.6, 1), 0)*(v(drive,VGND)-v(Z,VGND))'
Ccouple EN Z 1f
.ends
