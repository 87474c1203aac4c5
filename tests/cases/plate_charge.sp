* accrue plate by the charge of a small step {corner}
{models}
{options}
.temp {temp}
* the step is written out in the control block too, where .param values are not vectors
.param side={side}
Vtop top 0 pwl(0 0.89 10n 0.89 1.01u 0.91 2u 0.91)
{instance}
.control
set numdgt=12
*> point c
tran 1n 2u 0 1n
meas tran q_step integ i(vtop) from=0 to=2u
let {p}_c = -q_step/(0.91 - 0.89)
print {p}_c
*< point
.endc
.end
