* accrue hidden power of A by a second simulation: buf_2 driving the switch's pass devices, {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-10 tw=2e-9 ta=1e-10 z_level=0
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin A 0 pwl(0 0 'ta' 0 'ta+ramp' 'vdd' 'ta+tw' 'vdd' 'ta+tw+ramp' 0)
Vz Z 0 'z_level'
Xbuffer A VGND VNB VPB VPWR drive sky130_fd_sc_hd__buf_2
* the switch held off: the nfet's gate at 0 V and the pfet's at VDD
Xpass_n drive VGND Z VNB sky130_fd_pr__nfet_01v8 w=2e+06u l=150000u
Xpass_p drive VPWR Z VPB sky130_fd_pr__pfet_01v8 w=3e+06u l=150000u
.control
set numdgt=12
*> point e_rise e_fall
tran 1e-12 4.1e-9 0 1e-11
meas tran q_vpwr_rise integ i(vpwr) from=1e-10 to=2.1e-9
meas tran q_vpb_rise integ i(vpb) from=1e-10 to=2.1e-9
meas tran q_vpwr_fall integ i(vpwr) from=2.1e-9 to=4.1e-9
meas tran q_vpb_fall integ i(vpb) from=2.1e-9 to=4.1e-9
let {p}_e_rise = -(q_vpwr_rise + q_vpb_rise) * {vdd}
let {p}_e_fall = -(q_vpwr_fall + q_vpb_fall) * {vdd}
print {p}_e_rise {p}_e_fall
*< point
.endc
.end
