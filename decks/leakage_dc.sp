* accrue leakage by DC sweep {cell} {corner} {input} at {level}
{models}
{options}
.temp {temp}
{netlist}
.param vdd={vdd}
Vpwr VPWR 0 'vdd'
Vgnd VGND 0 0
Vpb VPB 0 'vdd'
Vnb VNB 0 0
Vin {input} 0 {level}
{instance}
.control
set numdgt=12
* prints power
dc vpwr 1.7 {vdd} 0.1
let last = length(v(vpwr)) - 1
let both = -(i(vpwr) + i(vpb)) * {vdd}
let power = both[last]
print power
.endc
.end
