* accrue test decap leakage by DC sweep of VPWR {cell} {corner}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd}
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
{instance}
.control
set numdgt=12
* prints largest v_last power_last
dc vpwr 0 {vdd} 0.1
let supply = -(i(vpwr) + i(vpb))
let largest = vecmax(abs(supply))
let last = length(v(vpwr)) - 1
let v_last = v(vpwr)[last]
let power_last = supply[last] * v_last
print largest v_last power_last
.endc
.end
