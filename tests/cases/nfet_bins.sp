* accrue test nfet bins {corner}
{models}
{options}
.temp {temp}
.param len=1
Vg g 0 {vdd}
Vd d 0 {vdd}
Xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l='len'
.control
set numdgt=12
*> point id
op
let {p}_id = i(vd)
print {p}_id
*< point
.endc
.end
