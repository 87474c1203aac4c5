* accrue hold plate {plate} {corner}
{models}
{options}
.temp {temp}
.param side={side} bias={bias}
Vtop top 0 dc 'bias' ac 1
{instance}
.control
set numdgt=12
set freq = 1e3
*> point c re_im
ac lin 1 $freq $freq
let {p}_c = -imag(i(vtop))/(2*pi*$freq)
let {p}_re_im = real(i(vtop))/imag(i(vtop))
print {p}_c {p}_re_im
*< point
.endc
.end
