* accrue plate by the charge of a small step {corner}
{models}
{options}
.temp {temp}
* the step is written out in the control block too, where .param values are not vectors
.param side=1
Vtop top 0 pwl(0 0.59 10n 0.59 1.01u 0.61 2u 0.61)
{instance}
.control
set numdgt=12
*> point c
tran 1n 2u 0 1n
meas tran q_step integ i(vtop) from=0 to=2u
let {p}_c = -q_step/(0.61 - 0.59)
print {p}_c
*< point
.endc
.end
