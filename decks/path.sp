* accrue path {corner} {chain}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} slew=1e-10 cload=1e-15 tw=4e-9 ta={ta}
.param ramp='slew/0.6'
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin in 0 pwl(0 0 'ta' 0 'ta+ramp' 'vdd' 'ta+tw' 'vdd' 'ta+tw+ramp' 0)
{instances}
Cload out 0 'cload'
.control
set numdgt=12
*> point delay_rise delay_fall out_high out_low
tran 1e-12 $t_end 0 {max_step}
meas tran delay_rise trig v(in) val={half} rise=1 targ v(out) val={half} rise=1
meas tran delay_fall trig v(in) val={half} fall=1 targ v(out) val={half} fall=1
meas tran out_high find v(out) at=$t_fall
let out_low = v(out)[length(time) - 1]
let {p}_delay_rise = delay_rise
let {p}_delay_fall = delay_fall
let {p}_out_high = out_high
let {p}_out_low = out_low
print {p}_delay_rise {p}_delay_fall {p}_out_high {p}_out_low
*< point
.endc
.end
