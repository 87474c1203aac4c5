* nfet_01v8 gate capacitance with mult and with m
{models}
{options}
.temp {temp}
.param copies=1 multiplier=1
Vgate gate 0 dc 1.8 ac 1
Xgate 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 mult='copies' m='multiplier'
.control
set numdgt=12
*> point c
ac lin 1 1e6 1e6
let {p}_c = mag(i(vgate))/(2*pi*1e6)
print {p}_c
*< point
.endc
.end
