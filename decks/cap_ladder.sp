* accrue cap ladder {class} {corner}
{models}
{options}
.temp {temp}
.param side=1
Vdrive plate 0 dc {bias} ac 1
{instance}
.control
set numdgt=17
set freq = 1e6
*> point c re_im
ac lin 1 $freq $freq
let {p}_c = mag(i(vdrive))/(2*pi*$freq)
let {p}_re_im = real(i(vdrive))/imag(i(vdrive))
print {p}_c {p}_re_im
*< point
.endc
.end
