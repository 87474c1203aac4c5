* accrue temperature and supply across the points of a session {corner}
{options}
.temp {temp}
.param vdd={vdd} other=0
Vs supply 0 'vdd'
R1 supply 0 1k tc1=0.01
R2 supply 0 'other + 1meg'
.control
set numdgt=12
*> point i_supply
op
let {p}_i_supply = -i(vs)
print {p}_i_supply
*< point
.endc
.end
