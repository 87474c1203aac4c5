* accrue test rc delay {corner}
{options}
.temp {temp}
.param rval=1k
Vin in 0 pulse(0 {vdd} 0.1n 10p 10p 5n 10n)
R1 in out 'rval'
C1 out 0 1p
.control
set numdgt=12
*> point delay
tran 5p 4n
meas tran delay trig v(in) val={half} rise=1 targ v(out) val={target} rise=1
let {p}_delay = delay
print {p}_delay
*< point
.endc
.end
