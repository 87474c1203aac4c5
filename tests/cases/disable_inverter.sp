* accrue test bare sky130_fd_sc_hd__inv_1 into a capacitor {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-10 cload=3e-15 ta=1e-10
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin in 0 pwl(0 'vdd' 'ta' 'vdd' 'ta+ramp' 0)
Xinverter in VGND VNB VPB VPWR out sky130_fd_sc_hd__inv_1
Cload out 0 'cload'
.control
set numdgt=12
*> point delay reach
tran 1e-12 $tstop 0 1e-12
meas tran t_in when v(in)={half} fall=1
meas tran t_out when v(out)={half} rise=1
meas tran t_reach when v(out)=$level rise=1
let {p}_delay = t_out - t_in
let {p}_reach = t_reach - t_in
print {p}_delay {p}_reach
*< point
.endc
.end
