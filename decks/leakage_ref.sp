* accrue leakage reference {cell} {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd} z_start=0 {pin_params}
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
{inputs}
{instance}
{initial}
.control
set numdgt=12
*> point half quarter
tran $max_step $tend 0 $max_step
meas tran q_vpwr integ i(vpwr) from=$t_half to=$tend
meas tran q_vpb integ i(vpb) from=$t_half to=$tend
meas tran r_vpwr integ i(vpwr) from=$t_quarter to=$tend
meas tran r_vpb integ i(vpb) from=$t_quarter to=$tend
let {p}_half = -(q_vpwr + q_vpb) / ($tend - $t_half)
let {p}_quarter = -(r_vpwr + r_vpb) / ($tend - $t_quarter)
print {p}_half {p}_quarter
*< point
.endc
.end
