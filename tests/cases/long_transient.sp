* accrue test long transient {corner}
{options}
.temp {temp}
.param rval=1k
Vin in 0 pulse(0 1 0 10p 10p 50p 100p)
R1 in out 'rval'
C1 out 0 1p
.control
set numdgt=12
*> point
echo accrue_ready
* 2e7 steps of 1 ps, about a minute of work, with nothing kept before the last nanosecond
tran 1p 20u 19.999u 1p
*< point
.endc
.end
