* accrue test log of zero {corner}
{options}
.temp {temp}
.param vbias=0
Vbias a 0 'vbias'
R1 a 0 1k
.control
set numdgt=12
*> point ln
op
let {p}_ln = ln(v(a))
print {p}_ln
*< point
.endc
.end
