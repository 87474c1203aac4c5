* accrue test divider {corner}
{options}
.temp {temp}
.param top=1k bottom=1k bias=1
Vin in 0 'bias'
R1 in mid 'top'
R2 mid 0 'bottom'
.control
set numdgt=12
*> point mid
op
let {p}_mid = v(mid)
print {p}_mid
*< point
.endc
.end
