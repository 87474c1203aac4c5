* accrue drawn point {corner} sky130_fd_sc_hd__inv_1 at 0.284 ns and 0.1 fF
{models}
.options reltol=1e-4 chgtol=1e-19 gmin=1e-15 abstol=1e-15
.temp {temp}
{netlist}
.param vdd={vdd} slew=0.284e-9 cload=0.1e-15 tw=4e-9 ta=1e-11
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin A 0 pwl(0 0 'ta' 0 'ta+ramp' 'vdd' 'ta+tw' 'vdd' 'ta+tw+ramp' 0)
{instance}
Cload Y 0 'cload'
.control
set numdgt=12
*> point delay_fall delay_rise slew_fall slew_rise
tran 1e-13 8.2e-9 0 1e-13
meas tran delay_fall trig v(A) val={half} rise=1 targ v(Y) val={half} fall=1
meas tran delay_rise trig v(A) val={half} fall=1 targ v(Y) val={half} rise=1
meas tran slew_fall trig v(Y) val={high} fall=1 targ v(Y) val={low} fall=1
meas tran slew_rise trig v(Y) val={low} rise=1 targ v(Y) val={high} rise=1
let {p}_delay_fall = delay_fall
let {p}_delay_rise = delay_rise
let {p}_slew_fall = slew_fall
let {p}_slew_rise = slew_rise
print {p}_delay_fall {p}_delay_rise {p}_slew_fall {p}_slew_rise
*< point
.endc
.end
